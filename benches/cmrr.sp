MASCAL CMRR of the trimmed channel
.include core.spice

* Trim words as the FSM would find them, on operating points
.include trim_search.spice

.control
* Normal mode with the found words: common-mode, then differential gain at 1 kHz
alterparam swn_level=1
alterparam swc_level=0
alterparam cal_level=0
alterparam vcm_ac=1
alterparam vd_ac=0
reset
ac lin 1 1k 1k
let common_gain = mag(v(out))
set common = $&common_gain
alterparam vcm_ac=0
alterparam vd_ac=1
reset
ac lin 1 1k 1k
let differential_gain = mag(v(out))

let trim1_code = $word1
let trim2_code = $word2
let cmrr_1k_db = 20*log10(differential_gain/$common)
print trim1_code trim2_code
print cmrr_1k_db

* The words at opposite ends of the range, where the tail's change with common
* mode moves the two trims most
foreach first 0 511
  let second = 511 - $first
  set second_word = $&second
  alterparam code1 = $first
  alterparam code2 = $second_word
  alterparam vcm_ac=1
  alterparam vd_ac=0
  reset
  ac lin 1 1k 1k
  let common_gain = mag(v(out))
  set common = $&common_gain
  alterparam vcm_ac=0
  alterparam vd_ac=1
  reset
  ac lin 1 1k 1k
  let cmrr_ends_1k_db = 20*log10(mag(v(out))/$common)
  print cmrr_ends_1k_db
end

* Record CMRR from 10 Hz to 1 MHz with the found words for the datasheet
set wr_singlescale
set wr_vecnames
alterparam code1 = $word1
alterparam code2 = $word2
alterparam vcm_ac=0
alterparam vd_ac=1
reset
ac dec 10 10 1meg
set differential_plot = $curplot
alterparam vcm_ac=1
alterparam vd_ac=0
reset
ac dec 10 10 1meg
let cmrr_curve_db = vdb({$differential_plot}.out) - vdb(out)
wrdata cmrr_curve.txt cmrr_curve_db
.endc
.end
