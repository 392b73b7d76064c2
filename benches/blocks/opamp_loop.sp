MASCAL op-amp in A1's and A2's loops

* The network and switches around the op-amp, for a configuration that lists only the op-amp
.include ../../build/netlist/mascal_tgate.spice
.include ../../build/netlist/mascal_rnet.spice

.param va1=0 ia1=0 va2=0 ia2=0

* Supply, bridge at 0.6 V common mode, VREF through 5 ohm
vsup vdd 0 {vdd}
vexc exc 0 1.2
rarm1 exc bp 1k
rarm2 bp 0 1k
rarm3 exc bn 1k
rarm4 bn 0 1k
vref ref_source 0 0.9
rref ref_source ref 5

* Switch and op-amp controls from kit buffers: normal mode
vhigh high_in 0 {vdd}
xhigh high_in 0 0 vdd vdd swn sky130_fd_sc_hd__buf_2
vlow low_in 0 0
xlow low_in 0 0 vdd vdd swc sky130_fd_sc_hd__buf_2
xcal low_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xeq low_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2

* References and mid-code trim currents
iref1 ib1 0 10u
iref2 ib2 0 10u
ita1 vdd ta1 3.3u
itb1 vdd tb1 3.3u
ita2 vdd ta2 3.3u
itb2 vdd tb2 3.3u

* A1 and its switches; probe between the switches and the inverting input
xa1 vdd 0 bn a1n o1 ib1 cal eq ta1 tb1 pa1 pb1 mascal_opamp
xs1n vdd 0 n1 a1s swn mascal_tgate
xs1c vdd 0 bn a1s swc mascal_tgate
vz1 a1n a1s dc 0 ac {va1}
iz1 0 a1n dc 0 ac {ia1}

* A2 and its switches
xa2 vdd 0 bp a2n out ib2 cal eq ta2 tb2 pa2 pb2 mascal_opamp
xs2n vdd 0 n2 a2s swn mascal_tgate
xs2c vdd 0 bp a2s swc mascal_tgate
vz2 a2n a2s dc 0 ac {va2}
iz2 0 a2n dc 0 ac {ia2}

* Gain network and load
xrnet ref n1 o1 n2 out 0 mascal_rnet
cload out 0 5p
rload out 0 100k

.control
* Voltage and current injection for each loop (Middlebrook's double injection)
alterparam va1=1
reset
ac dec 50 10 1g
let tv = -v(a1s)/v(a1n)
alterparam va1=0
alterparam ia1=1
reset
ac dec 50 10 1g
let iy = -i(vz1)
let ti = -iy/(1 + iy)
alterparam ia1=0
alterparam va2=1
reset
ac dec 50 10 1g
let tv = -v(a2s)/v(a2n)
alterparam va2=0
alterparam ia2=1
reset
ac dec 50 10 1g
let iy = -i(vz2)
let ti = -iy/(1 + iy)

let loop1 = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let loop2 = (ac3.tv*ac4.ti - 1)/(ac3.tv + ac4.ti + 2)
let loop1_db = db(loop1)
let loop2_db = db(loop2)
let loop1_phase = 180/pi*cph(loop1)
let loop2_phase = 180/pi*cph(loop2)
meas ac f1 when loop1_db=0
meas ac phase1 find loop1_phase at=f1
meas ac f2 when loop2_db=0
meas ac phase2 find loop2_phase at=f2
meas ac t1_1k_db find loop1_db at=1k
let pm_a1_deg = 180 + phase1
let pm_a2_deg = 180 + phase2
let ugf_a1_mhz = f1/1e6
let ugf_a2_mhz = f2/1e6
print pm_a1_deg pm_a2_deg ugf_a1_mhz ugf_a2_mhz
.endc
.end
