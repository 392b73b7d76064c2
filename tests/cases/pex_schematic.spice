** the schematic's port order for the cases above
.subckt cell VDD VSS G S
+ TA
XMA3 TA G S VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=4 m=4
XMIN0 m1 G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
