* MASCAL channel

.include mascal_core.spice
.include mascal_logic.spice

.subckt mascal_channel VDD VSS INP INN VREF OUT CLK RST_N DONE SAT
xcore VDD VSS INP INN VREF OUT swn swc cal eq strobe mux1 mux2
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 cmp a1n a1n a2n a2n mascal_core
xlogic VDD VSS CLK RST_N cmp swn swc cal eq strobe mux1 mux2
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 DONE SAT mascal_logic
.ends mascal_channel
