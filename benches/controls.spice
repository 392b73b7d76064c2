* Static control lines for core benches

* Normal mode, trims at mid-code unless a deck sets otherwise
.param code1=256 code2=256 swn_level=1 swc_level=0 cal_level=0 eq_level=0
.param strobe_level=0 mux1_level=0 mux2_level=0
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* One line: a level source at the top, through a kit buffer, as the logic drives it. A
* search alters a source (the trim bits are vt<word>_<bit>) without re-reading the circuit.
.subckt control_line out in supply
xbuffer in 0 0 supply supply out sky130_fd_sc_hd__buf_2
.ends control_line

vl_swn level_swn 0 {swn_level*vdd}
xl_swn swn level_swn vdd control_line
vl_swc level_swc 0 {swc_level*vdd}
xl_swc swc level_swc vdd control_line
vl_cal level_cal 0 {cal_level*vdd}
xl_cal cal level_cal vdd control_line
vl_eq level_eq 0 {eq_level*vdd}
xl_eq eq level_eq vdd control_line
vl_strobe level_strobe 0 {strobe_level*vdd}
xl_strobe strobe level_strobe vdd control_line
vl_mux1 level_mux1 0 {mux1_level*vdd}
xl_mux1 mux1 level_mux1 vdd control_line
vl_mux2 level_mux2 0 {mux2_level*vdd}
xl_mux2 mux2 level_mux2 vdd control_line
vt1_0 level_t1_0 0 {bit(code1, 0)*vdd}
xl_t1_0 t1_0 level_t1_0 vdd control_line
vt1_1 level_t1_1 0 {bit(code1, 1)*vdd}
xl_t1_1 t1_1 level_t1_1 vdd control_line
vt1_2 level_t1_2 0 {bit(code1, 2)*vdd}
xl_t1_2 t1_2 level_t1_2 vdd control_line
vt1_3 level_t1_3 0 {bit(code1, 3)*vdd}
xl_t1_3 t1_3 level_t1_3 vdd control_line
vt1_4 level_t1_4 0 {bit(code1, 4)*vdd}
xl_t1_4 t1_4 level_t1_4 vdd control_line
vt1_5 level_t1_5 0 {bit(code1, 5)*vdd}
xl_t1_5 t1_5 level_t1_5 vdd control_line
vt1_6 level_t1_6 0 {bit(code1, 6)*vdd}
xl_t1_6 t1_6 level_t1_6 vdd control_line
vt1_7 level_t1_7 0 {bit(code1, 7)*vdd}
xl_t1_7 t1_7 level_t1_7 vdd control_line
vt1_8 level_t1_8 0 {bit(code1, 8)*vdd}
xl_t1_8 t1_8 level_t1_8 vdd control_line
vt2_0 level_t2_0 0 {bit(code2, 0)*vdd}
xl_t2_0 t2_0 level_t2_0 vdd control_line
vt2_1 level_t2_1 0 {bit(code2, 1)*vdd}
xl_t2_1 t2_1 level_t2_1 vdd control_line
vt2_2 level_t2_2 0 {bit(code2, 2)*vdd}
xl_t2_2 t2_2 level_t2_2 vdd control_line
vt2_3 level_t2_3 0 {bit(code2, 3)*vdd}
xl_t2_3 t2_3 level_t2_3 vdd control_line
vt2_4 level_t2_4 0 {bit(code2, 4)*vdd}
xl_t2_4 t2_4 level_t2_4 vdd control_line
vt2_5 level_t2_5 0 {bit(code2, 5)*vdd}
xl_t2_5 t2_5 level_t2_5 vdd control_line
vt2_6 level_t2_6 0 {bit(code2, 6)*vdd}
xl_t2_6 t2_6 level_t2_6 vdd control_line
vt2_7 level_t2_7 0 {bit(code2, 7)*vdd}
xl_t2_7 t2_7 level_t2_7 vdd control_line
vt2_8 level_t2_8 0 {bit(code2, 8)*vdd}
xl_t2_8 t2_8 level_t2_8 vdd control_line
