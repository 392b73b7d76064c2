MASCAL small-signal gain, normal mode
.include core.spice
.param vd_ac=1

.control
ac dec 10 10 10k
meas ac gain_db find vdb(out) at=10
meas ac gain_db find vdb(out) at=100
meas ac gain_db find vdb(out) at=1k
meas ac gain_db find vdb(out) at=10k

* Record gain and phase from 1 Hz to 10 MHz for the datasheet
set wr_singlescale
set wr_vecnames
ac dec 10 1 10meg
let gain_curve_db = vdb(out)
let phase_curve_deg = cph(v(out))*180/pi
wrdata ac_curve.txt gain_curve_db phase_curve_deg
.endc
.end
