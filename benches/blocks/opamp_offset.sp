MASCAL op-amp input offset, A1's load, trims at mid-code

* Supply, 10 uA reference sunk from IB, mid-code trim currents
vsup vdd 0 {vdd}
iref ib 0 10u
ita vdd ta 3.3u
itb vdd tb 3.3u

* Controls low: normal mode
vcal cal 0 0
veq eq 0 0

* Follower at the bridge common mode, loaded as A1: R3 into A2's virtual ground,
* R1 + R2 to VREF
vcm inp 0 0.6
vn2 n2 0 0.6
vref ref 0 0.9
rl3 out n2 3k
rl12 out ref 20k

xdut vdd 0 inp out out ib cal eq ta tb pa pb mascal_opamp

.control
op
let vos_uv = 1e6*(v(out) - v(inp))
let balance_mv = 1000*(v(pa) - v(pb))
print vos_uv balance_mv
.endc
.end
