v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MASCAL latch} 0 -560 0 0 0.4 0.4 {}
T {StrongARM comparator, isolating inverters, NOR SR latch, output inverter. STROBE high evaluates; low precharges
the four internal nodes to VDD with the tail off, so the idle cell draws leakage only. XM falls when INP > INN; the SR
latch holds the decision through precharge (SM = SP = 0 holds). OUT = 1 when INP > INN. Dummy devices on INP and INN,
switched by a delayed STROBE, take back the charge that the pair's channel draws from the inputs.} 0 -540 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -390 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=STROBE}
C {devices/ipin.sym} 0 -330 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 0 -270 0 0 {name=p6 lab=OUT}
T {StrongARM} 200 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MRXM
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=STROBE}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=XM}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=VDD}
T {precharge XM; minimum size,
back at VDD within ns} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPXM
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=XP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 lab=XM}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {cross pair PMOS: pulls the losing side
back to VDD; 4/0.5 for matching
(sigma Vt 13 mV at minimum size)} 360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPXP
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=XM}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=XP}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MRXP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l14 lab=STROBE}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l15 lab=XP}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l16 lab=VDD}
T {precharge XP, same} 760 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 0 {name=MNXM
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l17 lab=XM}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l18 lab=XP}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l19 lab=DIP}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l20 lab=VSS}
T {cross pair NMOS, 4/0.5 for matching
(18 mV at minimum size); its offset is
divided by the pair's gain (1.1 of 2.4 mV
at CM 1.03 V with the 8/0.75 pair); 8/1
cut 3.45 to 3.04 mV at 1.45 V only and
slowed ss_cold to 30 ns, so 4/0.5 stays} 360 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -130 0 0 {name=MNXP
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l22 lab=XM}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l23 lab=DIN}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -130 0 0 {name=MRDP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l26 lab=STROBE}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l27 lab=DIP}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l28 lab=VDD}
T {precharge DIP: nothing left
of the last decision} 160 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -130 0 0 {name=MRDN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l30 lab=STROBE}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l31 lab=DIN}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l32 lab=VDD}
T {precharge DIN, same} 760 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MINP
L=0.75
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l33 lab=DIP}
C {devices/lab_pin.sym} 380 60 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} 420 90 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 420 60 0 1 {name=l36 lab=VSS}
T {input pair, standard Vt (low Vt matches 1.8x worse), 24/0.75 in
2 um fingers: sigma Vt 0.79 mV at 18 um2. It sets the offset: 8/0.75
gave sigma 2.4 mV at CM 1.03 V, 3.45 at 1.45 V (2.3, 2.7 of it the pair);
3x the area, at the same tail, also integrates longer: 1.33, 1.94 mV} 360 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MINN
L=0.75
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l37 lab=DIN}
C {devices/lab_pin.sym} 580 60 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 620 90 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 620 60 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 230 0 0 {name=MTAIL
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 200 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 480 230 0 0 {name=l42 lab=STROBE}
C {devices/lab_pin.sym} 520 260 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 230 0 1 {name=l44 lab=VSS}
T {tail switch, off in precharge: no static current.
W = 1 kept with the 3x pair: the lower current density
gives the pair more gain over the cross pair (W = 3:
sigma 2.88 mV at CM 1.45 V); the pair's channel
still forms in step with the dummies} 460 280 0 0 0.15 0.15 {}
T {kickback compensation} 200 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=MKP
L=0.75
W=18
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 530 0 1 {name=l45 lab=STD}
C {devices/lab_pin.sym} 180 560 0 0 {name=l46 lab=INP}
C {devices/lab_pin.sym} 220 590 0 1 {name=l47 lab=STD}
C {devices/lab_pin.sym} 220 560 0 1 {name=l48 lab=VSS}
T {dummy, 3/4 of the pair (18/0.75): its channel, formed
in precharge (S, D at STD = 0), gives back the charge
that the pair's channel takes from INP as STROBE rises,
and takes it as STROBE falls; the narrow tail leaves the
pair short of its full charge: the pair's size kicked
13-16 mV at tt, ss_cold, ff_hot against 9-11 mV} 160 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MKN
L=0.75
W=18
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 530 0 1 {name=l49 lab=STD}
C {devices/lab_pin.sym} 580 560 0 0 {name=l50 lab=INN}
C {devices/lab_pin.sym} 620 590 0 1 {name=l51 lab=STD}
C {devices/lab_pin.sym} 620 560 0 1 {name=l52 lab=VSS}
T {dummy on INN, same} 560 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 500 0 0 {name=MPD1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=STROBE}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 lab=STB}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 lab=VDD}
T {STROBE through two inverters:
the dummies let go as the pair's
channel forms, not before} 860 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 670 0 0 {name=MND1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 640 0 1 {name=l57 lab=STB}
C {devices/lab_pin.sym} 880 670 0 0 {name=l58 lab=STROBE}
C {devices/lab_pin.sym} 920 700 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 920 670 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 500 0 0 {name=MPD2
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l62 lab=STB}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l63 lab=STD}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l64 lab=VDD}
T {drives the dummies'
2 x ~120 fF in ~0.3 ns
(W = 4: 13 mV kick at ss_cold)} 1060 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 670 0 0 {name=MND2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l65 lab=STD}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l66 lab=STB}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l68 lab=VSS}
T {isolating inverters, SR latch (NOR), output inverter} 1100 -430 0 0 0.3 0.3 {}
T {logic PMOS high Vt: the standard ones leaked
1.2 uA at ff_hot with the cell idle} 1800 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=MPIM
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l70 lab=XM}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l71 lab=SM}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l72 lab=VDD}
T {isolating inverter: XM and XP see one
gate each whatever the latch holds
(the NAND latch on them gave ~10 mV
of hysteresis); small, a light load} 1060 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -130 0 0 {name=MNIM
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l73 lab=SM}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l74 lab=XM}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1250 -300 0 0 {name=MPIP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l78 lab=XP}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l79 lab=SP}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -130 0 0 {name=MNIP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -160 0 1 {name=l81 lab=SP}
C {devices/lab_pin.sym} 1230 -130 0 0 {name=l82 lab=XP}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=MPA1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l86 lab=SM}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l87 lab=PA}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l88 lab=VDD}
T {NOR A: QB = not(SM or Q);
series PMOS twice the NMOS} 1460 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -130 0 0 {name=MPA2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l89 lab=PA}
C {devices/lab_pin.sym} 1480 -130 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l91 lab=QB}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MNA1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l94 lab=SM}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 40 0 0 {name=MNA2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 10 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 1630 40 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 1670 70 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1670 40 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1850 -300 0 0 {name=MPB1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l102 lab=SP}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l103 lab=PB}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l104 lab=VDD}
T {NOR B: Q = not(SP or QB)} 1810 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1850 -130 0 0 {name=MPB2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1870 -160 0 1 {name=l105 lab=PB}
C {devices/lab_pin.sym} 1830 -130 0 0 {name=l106 lab=QB}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l107 lab=Q}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 40 0 0 {name=MNB1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1870 10 0 1 {name=l109 lab=Q}
C {devices/lab_pin.sym} 1830 40 0 0 {name=l110 lab=SP}
C {devices/lab_pin.sym} 1870 70 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1870 40 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 40 0 0 {name=MNB2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l113 lab=Q}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l114 lab=QB}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -300 0 0 {name=MPO
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l118 lab=QB}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l120 lab=VDD}
T {output inverter: a buf_2 input
and ~20 fF of wire in < 1 ns} 2160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -130 0 0 {name=MNO
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -160 0 1 {name=l121 lab=OUT}
C {devices/lab_pin.sym} 2180 -130 0 0 {name=l122 lab=QB}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -300 0 0 {name=MPD
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l126 lab=Q}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l127 lab=QD}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l128 lab=VDD}
T {dummy inverter on Q: Q and QB
equally loaded} 2360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -130 0 0 {name=MND
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l129 lab=QD}
C {devices/lab_pin.sym} 2380 -130 0 0 {name=l130 lab=Q}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l132 lab=VSS}
T {wire-load estimates: ~10 um of metal 1
from the cross pair to the isolating inverters} 1100 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1120 300 0 0 {name=Cwire_xm
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l133 lab=XM}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l134 lab=VSS}
C {devices/capa.sym} 1220 300 0 0 {name=Cwire_xp
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l135 lab=XP}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l136 lab=VSS}
