MASCAL latch: offset, decision delay 1 mV beyond the trip point, small-input decisions, kickback, idle current

* The offset is the differential input INP - INN at which the decision flips (offset_mv,
* signed), found by bisection over single strobes at three common modes: 1.03 V, where
* the op-amp's first stage holds PA and PB during calibration at tt (offset_mv), and
* 0.70 and 1.45 V, the ends of its range over the corners (0.69 V at ss_cold, 1.41 V at
* ff_hot; offset_lo_mv, offset_hi_mv). The sequence that follows then runs each input
* about its own common mode's trip point, so that 1 mV is 1 mV beyond the trip point in
* every sample. A trip point outside +-20 mV sets 999 mV, and the sequence then finds no
* crossing, so the run fails.

.param search=0 cms=1.03 ds=0 off_lo=0 off_hi=0 tstrobe=0.5u

* The cell's own supply, apart from the kit buffers', for its idle current
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* Strobe at 1 MHz, high for the second half of each period, through a kit buffer as the FSM drives it
vclk clk 0 pulse(0 {vdd} {tstrobe} 1n 1n 0.5u 1u)
xstrobe clk 0 0 vbuf vbuf strobe sky130_fd_sc_hd__buf_2

* Sequence inputs, changed 0.2 us into each precharge phase (strobe rises at k + 0.5 us),
* the difference about the trip point at each common mode:
* period        0     1     2     3       4       5       6       7     8
* common mode   0.70  0.70  0.70  0.70    0.70    1.45    1.45    1.45  1.45
* difference    -1mV  +1mV  -1mV  +0.5mV  -0.5mV  +0.5mV  -0.5mV  +1mV  -1mV
* The signs alternate, so OUT must move at every strobe.
vcm cm 0 pwl(0 0.70 5.2u 0.70 5.21u 1.45)
vdif dif 0 pwl(0 {off_lo-1m} 1.2u {off_lo-1m} 1.21u {off_lo+1m} 2.2u {off_lo+1m}
+ 2.21u {off_lo-1m} 3.2u {off_lo-1m} 3.21u {off_lo+0.5m} 4.2u {off_lo+0.5m}
+ 4.21u {off_lo-0.5m} 5.2u {off_lo-0.5m} 5.21u {off_hi+0.5m} 6.2u {off_hi+0.5m}
+ 6.21u {off_hi-0.5m} 7.2u {off_hi-0.5m} 7.21u {off_hi+1m} 8.2u {off_hi+1m} 8.21u {off_hi-1m})

* In the search (search = 1) both inputs are constant: common mode cms, difference ds
bsp sp 0 v = {search} > 0.5 ? {cms} + {ds} / 2 : v(cm) + v(dif) / 2
bsn sn 0 v = {search} > 0.5 ? {cms} - {ds} / 2 : v(cm) - v(dif) / 2

* Source as the op-amp's first-stage nodes look: 5 kohm || 2 pF a side
rsp sp inp 5k
csp inp 0 2p
rsn sn inn 5k
csn inn 0 2p

xdut vdd 0 strobe inp inn out mascal_latch

* Load: a kit buffer's input and 20 fF of wire
xload out 0 0 vbuf vbuf out_buf sky130_fd_sc_hd__buf_2
cwire out 0 20f

* Kickback: each input's departure from its source
bkp kp 0 v = abs(v(inp) - v(sp))
bkn kn 0 v = abs(v(inn) - v(sn))

* Tight tolerances: with the default reltol (1e-3, 2 mV on a 2 V node) the 0.5 mV decisions
* came out wrong at ff_hot; 1e-5 settles them at no cost here
.option reltol=1e-5

.save v(strobe) v(out) v(kp) v(kn) v(vdd) i(vsup)

.control
set num_threads=1

* Trip point search: one strobe a run, rising 50 ns in (input constant from the operating
* point), OUT read 100 ns later, at the run's last point (1 mV decides in 6 ns at ss_cold);
* 10 halvings of +-20 mV leave 39 uV, an eighth of the 0.5 mV decisions below. Between runs only
* the parameters change; the sample keeps its mismatch.
alterparam search = 1
alterparam tstrobe = 50n
set trips = ( )
foreach cmv 0.70 1.03 1.45
  alterparam cms = $cmv
  set lo = -20m
  set hi = 20m
  set bad = 0
  * the bounds themselves: OUT low at -20 mV and high at +20 mV, or no trip point in range
  foreach bound -20m 20m
    alterparam ds = $bound
    reset
    tran 0.1n 0.15u 0 1n
    let hib = v(out)[length(v(out)) - 1] gt v(vdd)[0] / 2
    let want = $bound gt 0
    if hib ne want
      set bad = 1
    end
    destroy
  end
  repeat 10
    let mid = ($lo + $hi) / 2
    set midv = $&mid
    alterparam ds = $midv
    reset
    tran 0.1n 0.15u 0 1n
    if v(out)[length(v(out)) - 1] gt v(vdd)[0] / 2
      set hi = $midv
    else
      set lo = $midv
    end
    destroy
  end
  let trip = ($lo + $hi) / 2
  if $bad eq 1
    let trip = 0.999
    echo "latch: no trip point within +-20 mV at common mode $cmv"
  end
  set trips = ( $trips $&trip )
end
let offset_lo_mv = $trips[1] * 1e3
let offset_mv = $trips[2] * 1e3
let offset_hi_mv = $trips[3] * 1e3

* The sequence about each sample's trip points (clamped to the search range)
let tlo = $trips[1]
let thi = $trips[3]
if abs(tlo) gt 20m
  let tlo = 0
end
if abs(thi) gt 20m
  let thi = 0
end
alterparam off_lo = $&tlo
alterparam off_hi = $&thi
alterparam search = 0
alterparam tstrobe = 0.5u
reset
tran 0.1n 9.5u 0 1n
let half = v(vdd)[0] / 2

* Decision delay, strobe at half supply to OUT at half supply, at both common modes
meas tran t_p1_lo trig v(strobe) val=$&half rise=2 targ v(out) val=$&half td=1.45u rise=1
meas tran t_m1_lo trig v(strobe) val=$&half rise=3 targ v(out) val=$&half td=2.45u fall=1
meas tran t_p1_hi trig v(strobe) val=$&half rise=8 targ v(out) val=$&half td=7.45u rise=1
meas tran t_m1_hi trig v(strobe) val=$&half rise=9 targ v(out) val=$&half td=8.45u fall=1
compose t_p1 values $&t_p1_lo $&t_p1_hi
compose t_m1 values $&t_m1_lo $&t_m1_hi
let dly_p1mv_ns = vecmax(t_p1) * 1e9
let dly_m1mv_ns = vecmax(t_m1) * 1e9

* Decisions 0.5 mV either side of the trip point, read 490 ns after the strobe rises
meas tran o_p05_lo find v(out) at=3.99u
meas tran o_m05_lo find v(out) at=4.99u
meas tran o_p05_hi find v(out) at=5.99u
meas tran o_m05_hi find v(out) at=6.99u
let ok_p05_lo = o_p05_lo gt half
let ok_m05_lo = o_m05_lo lt half
let ok_p05_hi = o_p05_hi gt half
let ok_m05_hi = o_m05_hi lt half

* Kickback peak over a strobe at each common mode (from before the rising edge to after the falling one)
meas tran kp_lo max v(kp) from=1.45u to=2.15u
meas tran kn_lo max v(kn) from=1.45u to=2.15u
meas tran kp_hi max v(kp) from=7.45u to=8.15u
meas tran kn_hi max v(kn) from=7.45u to=8.15u
compose kicks values $&kp_lo $&kn_lo $&kp_hi $&kn_hi
let kick_mv = vecmax(kicks) * 1e3

* Idle: strobe low, decision held
meas tran i_idle avg i(vsup) from=9.1u to=9.45u
let idle_ua = abs(i_idle) * 1e6

print offset_mv offset_lo_mv offset_hi_mv
print dly_p1mv_ns dly_m1mv_ns
print ok_p05_lo ok_m05_lo ok_p05_hi ok_m05_hi
print kick_mv idle_ua
.endc
.end
