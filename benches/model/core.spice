* MASCAL model bench: the channel's core on transistors
* Trim words by the operating-point search that the cmrr bench uses, the trimmed
* offset in normal mode with the bridge balanced, and the gain at 1 kHz.
.include ../core.spice
.include ../trim_search.spice
.control
set numdgt=12
alterparam swn_level=1
alterparam swc_level=0
alterparam cal_level=0
alterparam vd_ac=1
reset
op
let trim1_code = $word1
let trim2_code = $word2
let offset_uv = (v(out) - v(vref_source))/20*1e6
print trim1_code trim2_code offset_uv
ac lin 1 1k 1k
let gain_db = db(mag(v(out)))
print gain_db
.endc
