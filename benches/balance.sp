MASCAL first-stage balance in the channel, normal mode, trims at mid-code
.include core.spice

* PA - PB of each op-amp under its own load, with the channel's bias
.control
op
let balance_a1_mv = 1000*(v(xcore.pa1) - v(xcore.pb1))
let balance_a2_mv = 1000*(v(xcore.pa2) - v(xcore.pb2))
print balance_a1_mv balance_a2_mv
.endc
.end
