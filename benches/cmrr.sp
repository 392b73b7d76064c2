MASCAL CMRR of the trimmed channel
.include core.spice

* A full calibration transient per mismatch sample would take most of the CI
* time, so the trim words come from the same successive approximation run as
* operating points: each trial word is kept when the first stage under trim
* leaves PA at or below PB, as the latch and FSM decide it. The sample's
* mismatch holds across alterparam and reset.
.control
* Calibration mode: both loops open, both Cc open, inputs on the bridge
alterparam swn_level=0
alterparam swc_level=1
alterparam cal_level=1

* A2 first, then A1, MSB first
foreach word 2 1
  set found = 0
  set weight = 256
  repeat 9
    let trial = $found + $weight
    set trial_word = $&trial
    alterparam code$word = $trial_word
    reset
    op
    if v(xcore.pa$word) <= v(xcore.pb$word)
      set found = $trial_word
    end
    let half = $weight/2
    set weight = $&half
  end
  alterparam code$word = $found
  set word$word = $found
end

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
