* MASCAL model bench: A1 (gain 20/19) in its place
* Bridge node INN at the common mode; A2's side of the network held where A2 keeps it
* in normal mode: N2 at INP's level (its virtual ground), OUT at VREF.
.include opamp_common.spice
vbr br 0 {vcm}
xrnet ref n o n2 out2 0 mascal_rnet
vn2 n2 0 {vcm}
vout2 out2 0 0.9
vib ib ib1 0
vibd ibd ibd1 0
.include opamp_measure.spice
