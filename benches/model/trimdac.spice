* MASCAL model bench: the two trim DACs' currents into TA and TB, bit by bit
* Each DAC takes its reference from the bias block, as in the channel, and drives
* sources that hold TA and TB where its op-amp's deck found them (ta1_v ... tb2_v).
* i(vtaN) is the current that DAC N delivers into TA. Printed for code 0, the reset
* word 256, and 256 with each lower bit set: the model's bit weights follow from
* these steps and the op-amp's sensitivity to TA and TB currents.
.param code=256
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ibd1 ibd2 mascal_bias
* The op-amps' bias lines held at the levels that their decks found (ib1_v, ib2_v),
* so that the bias block runs as it does in the channel
vib1 ib1 0 {ib1_v}
vib2 ib2 0 {ib2_v}
xdac1 vdd 0 ibd1 d0 d1 d2 d3 d4 d5 d6 d7 d8 ta1 tb1 mascal_trimdac
xdac2 vdd 0 ibd2 d0 d1 d2 d3 d4 d5 d6 d7 d8 ta2 tb2 mascal_trimdac
vta1 ta1 0 {ta1_v}
vtb1 tb1 0 {tb1_v}
vta2 ta2 0 {ta2_v}
vtb2 tb2 0 {tb2_v}
vd0 d0 0 {bit(code, 0)*vdd}
vd1 d1 0 {bit(code, 1)*vdd}
vd2 d2 0 {bit(code, 2)*vdd}
vd3 d3 0 {bit(code, 3)*vdd}
vd4 d4 0 {bit(code, 4)*vdd}
vd5 d5 0 {bit(code, 5)*vdd}
vd6 d6 0 {bit(code, 6)*vdd}
vd7 d7 0 {bit(code, 7)*vdd}
vd8 d8 0 {bit(code, 8)*vdd}
.control
set numdgt=12
foreach code 0 256 257 258 260 264 272 288 320 384
  alterparam code = $code
  reset
  op
  let ita1_$code = i(vta1)
  let itb1_$code = i(vtb1)
  let ita2_$code = i(vta2)
  let itb2_$code = i(vtb2)
  print ita1_$code itb1_$code ita2_$code itb2_$code
end
.endc
