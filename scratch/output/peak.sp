* Scratch deck (not a project bench): A2 at the 1.4 V output peak, DC, in the channel's gain-20 loop:
* R4 = 57k from OUT to N2 (= INN), R3 = 3k from N2 to an ideal O1, load 100k; INP at 0.625 V.
* O1 is swept so that OUT passes 0.9 and 1.4 V; prints MP5's V_SD - V_SD,sat and current at OUT = 1.4 V.
.include CELLS
vsup vdd 0 {vdd}
iref ib 0 10u
ita vdd ta 3.3u
itb vdd tb 3.3u
vcal cal 0 0
veq eq 0 0
vinp inp 0 0.625
vo1 o1 0 0.6
r3 o1 n2 3k
r4 n2 out 57k
rl out 0 100k
xa2 vdd 0 inp n2 out ib cal eq ta tb pa pb mascal_opamp
.control
save all @m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[gm]
dc vo1 0.57 0.62 0.0005
let hr = abs(@m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat = abs(@m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id5 = abs(@m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[id])
let err = v(inp) - v(n2)
meas dc hr_mv find hr when v(out)=1.4
meas dc vdsat_mv find vdsat when v(out)=1.4
meas dc id5_ua find id5 when v(out)=1.4
meas dc err_uv find err when v(out)=1.4
meas dc pa_v find v(pa) when v(out)=1.4
meas dc pb_v find v(pb) when v(out)=1.4
meas dc err0_uv find err when v(out)=0.9
let r_hr = hr_mv*1000
let r_vdsat = vdsat_mv*1000
let r_id = id5_ua*1e6
let r_err = err_uv*1e6
let r_err0 = err0_uv*1e6
echo "HR hr_mv=$&r_hr vdsat_mv=$&r_vdsat id5_ua=$&r_id err_uv=$&r_err err0_uv=$&r_err0 pa=$&pa_v pb=$&pb_v"
.endc
.end
