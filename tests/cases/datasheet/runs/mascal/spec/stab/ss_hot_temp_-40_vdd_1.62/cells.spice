* The cells of bench stab
* mascal_opamp, extracted by the project
.subckt mascal_opamp VDD VSS
.ends
