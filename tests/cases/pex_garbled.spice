* An instance with one node short of its cell's ports, and no .ends for the top
.subckt sky130_fd_pr__pfet_01v8_FVV4KV a b c d
X0 a b c d sky130_fd_pr__pfet_01v8 w=1 l=4 M=4
.ends
.subckt cell
XMA3 TA S VDD sky130_fd_pr__pfet_01v8_FVV4KV
