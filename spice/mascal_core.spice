* MASCAL analog core

* The two-op-amp instrumentation amplifier with its trim DACs, bias, calibration
* switches, latch input mux and latch. Every control line is active high and comes
* from a kit buffer in mascal_logic (or from a bench's own buffers).
* Each op-amp's inverting input (AMP1, AMP2) is a port apart from its feedback
* switches (LOOP1, LOOP2): the channel joins each pair, and the loop-gain bench puts
* its probe between them, so every bench simulates this one netlist.
.subckt mascal_core VDD VSS INP INN VREF OUT SWN SWC CAL EQ STROBE MUX1 MUX2
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 T1_7 T1_8
+ T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 T2_7 T2_8 CMP LOOP1 AMP1 LOOP2 AMP2

* Bias for both op-amps and both DACs
xbias VDD VSS ib1 ib2 ibd1 ibd2 mascal_bias

* A1: gain 20/19 from INN to O1
xa1 VDD VSS INN AMP1 O1 ib1 CAL EQ ta1 tb1 pa1 pb1 mascal_opamp
xdac1 VDD VSS ibd1 T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 T1_7 T1_8 ta1 tb1 mascal_trimdac

* A2: gain 20 from INP, referred to O1
xa2 VDD VSS INP AMP2 OUT ib2 CAL EQ ta2 tb2 pa2 pb2 mascal_opamp
xdac2 VDD VSS ibd2 T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 T2_7 T2_8 ta2 tb2 mascal_trimdac

* Gain network, R1..R4
xrnet VREF N1 O1 N2 OUT VSS mascal_rnet

* S1, S2: inverting inputs to the feedback taps, or to the bridge for calibration
xs1n VDD VSS N1 LOOP1 SWN mascal_tgate
xs1c VDD VSS INN LOOP1 SWC mascal_tgate
xs2n VDD VSS N2 LOOP2 SWN mascal_tgate
xs2c VDD VSS INP LOOP2 SWC mascal_tgate

* Latch input mux
xm1p VDD VSS pa1 lp MUX1 mascal_tgate
xm1n VDD VSS pb1 ln MUX1 mascal_tgate
xm2p VDD VSS pa2 lp MUX2 mascal_tgate
xm2n VDD VSS pb2 ln MUX2 mascal_tgate

* Polarity decision
xlatch VDD VSS STROBE lp ln CMP mascal_latch

* Wire-load estimates between blocks, not devices: ~0.1 fF/um of strap over the
* planned runs (switch to op-amp 100 um, DAC to first stage 150 um, mux to latch 200 um,
* A1 and A2 outputs to the network and pins 200 um)
cwire_loop1 LOOP1 VSS 10f
cwire_loop2 LOOP2 VSS 10f
cwire_ta1 ta1 VSS 15f
cwire_tb1 tb1 VSS 15f
cwire_ta2 ta2 VSS 15f
cwire_tb2 tb2 VSS 15f
cwire_lp lp VSS 20f
cwire_ln ln VSS 20f
cwire_o1 O1 VSS 20f
cwire_out OUT VSS 20f
.ends mascal_core
