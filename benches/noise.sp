MASCAL input-referred noise, normal mode
.include core.spice
.param vd_ac=1

* Bridge arms are noiseless: the figure excludes the source.
* Trims at mid-code, then at both ends of the range, where the trim
* current's own noise reaches the input most.
.control
noise v(out) vd lin 1 10k 10k
let en_10k_nv = inoise_spectrum*1e9
print en_10k_nv
noise v(out) vd lin 1 10 10
let en_10_nv = inoise_spectrum*1e9
print en_10_nv

* Record the density at mid-code from 1 Hz to 1 MHz for the datasheet. A swept
* noise analysis leaves its integrated plot current, so step back to the spectrum.
set wr_singlescale
set wr_vecnames
noise v(out) vd dec 10 1 1meg
setplot previous
let density_nv = inoise_spectrum*1e9
wrdata noise_curve.txt density_nv

alterparam code1=0
alterparam code2=0
reset
noise v(out) vd lin 1 10k 10k
let en_10k_nv = inoise_spectrum*1e9
print en_10k_nv
noise v(out) vd lin 1 10 10
let en_10_nv = inoise_spectrum*1e9
print en_10_nv

alterparam code1=511
alterparam code2=511
reset
noise v(out) vd lin 1 10k 10k
let en_10k_nv = inoise_spectrum*1e9
print en_10k_nv
noise v(out) vd lin 1 10 10
let en_10_nv = inoise_spectrum*1e9
print en_10_nv
.endc
.end
