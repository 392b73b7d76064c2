MASCAL loop gain of A1 and A2 in place
.include ../spice/mascal_core.spice
.include fixture.spice
.include controls.spice

* The core itself, with each loop opened between its feedback switches and its
* op-amp's inverting input for a Middlebrook probe (a series voltage and a shunt
* current injection)
xcore vdd 0 inp inn vref out swn swc cal eq strobe mux1 mux2
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 cmp a1n a1y a2n a2y mascal_core

* Probes
vprobe1 a1n a1y dc 0 ac 0
iprobe1 0 a1y dc 0 ac 0
vprobe2 a2n a2y dc 0 ac 0
iprobe2 0 a2y dc 0 ac 0

* T = (Tv Ti - 1)/(Tv + Ti + 2), from 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
.control
set wr_singlescale
set wr_vecnames
alter vprobe1 acmag=1
ac dec 20 100 1g
let tv = -v(a1n)/v(a1y)
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 20 100 1g
let ti = -vprobe1#branch/(vprobe1#branch + 1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac ugf_a1 when loop_mag=1 fall=1
meas ac phase_a1 find loop_phase at=ugf_a1
let pm_a1_deg = 180 + phase_a1
let ugf_a1_mhz = ugf_a1/1e6
print pm_a1_deg ugf_a1_mhz
let loop_db = db(loop)
wrdata loop_a1.txt loop_db loop_phase
alter iprobe1 acmag=0

alter vprobe2 acmag=1
ac dec 20 100 1g
let tv = -v(a2n)/v(a2y)
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 20 100 1g
let ti = -vprobe2#branch/(vprobe2#branch + 1)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac ugf_a2 when loop_mag=1 fall=1
meas ac phase_a2 find loop_phase at=ugf_a2
let pm_a2_deg = 180 + phase_a2
let ugf_a2_mhz = ugf_a2/1e6
print pm_a2_deg ugf_a2_mhz
let loop_db = db(loop)
wrdata loop_a2.txt loop_db loop_phase
alter iprobe2 acmag=0

* Closed-loop gain with the probes at rest, to compare with the ac bench
alter vd acmag=1
ac dec 10 100 10k
meas ac closed_gain_db find vdb(out) at=1k
.endc
.end
