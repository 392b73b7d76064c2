* MASCAL model bench: A2 (gain 20) in its place, with the ADC input's load
* Bridge node INP at the common mode; A1's side of the network held where A1 keeps it
* in normal mode: N1 at INN's level (its virtual ground), O1 at its normal-mode level.
.include opamp_common.spice
vbr br 0 {vcm}
xrnet ref n1 o1 n o 0 mascal_rnet
vn1 n1 0 {vcm}
vo1 o1 0 {vcm + (vcm - 0.9)/19}
cload o 0 5p
rload o 0 100k
vib ib ib2 0
vibd ibd ibd2 0
.include opamp_measure.spice

* The output stage's limits: normal mode, the loop closed at DC at gain 20, the input
* swept until the output sits on both rails
.control
alterparam swn_level=1
alterparam swc_level=0
alterparam cal_level=0
alterparam vd = 0
reset
dc vdiff -0.08 0.08 0.002
let vlo = vecmin(v(o))
let vhi = vecmax(v(o))
print vlo vhi
.endc
