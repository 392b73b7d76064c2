* Trim words by successive approximation on operating points
* A full calibration transient per run would take most of the CI time, so the trim
* words come from the same successive approximation run as operating points: each
* trial word is kept when the first stage under trim leaves PA at or below PB, as the
* latch and FSM decide it. A trial word is set on the bit sources (vt<word>_<bit> in
* the controls) by alter, since a reset re-reads the whole circuit and its models (three
* times the search's time); the found word is also left in code1 and code2, so that a
* later reset keeps it. A sample's mismatch holds across alterparam and reset.
* Leaves the words in code1 and code2 and in the variables word1 and word2, the
* channel still in calibration mode. Needs core.spice.
.control
* Calibration mode: both loops open, both Cc open, inputs on the bridge
alterparam swn_level=0
alterparam swc_level=1
alterparam cal_level=1
reset

* A2 first, then A1, MSB first
let supply = @vsupply[dc]
foreach word 2 1
  set found = 0
  set weight = 256
  repeat 9
    let trial = $found + $weight
    set trial_word = $&trial
    foreach k 0 1 2 3 4 5 6 7 8
      let level = (floor($trial_word/2^$k) - 2*floor($trial_word/2^($k+1)))*supply
      alter vt{$word}_$k dc = $&level
    end
    op
    if v(xcore.pa$word) <= v(xcore.pb$word)
      set found = $trial_word
    end
    let half = $weight/2
    set weight = $&half
  end
  foreach k 0 1 2 3 4 5 6 7 8
    let level = (floor($found/2^$k) - 2*floor($found/2^($k+1)))*supply
    alter vt{$word}_$k dc = $&level
  end
  alterparam code$word = $found
  set word$word = $found
end
.endc
