* zcs_mc.sp -- zero-current switching under mismatch
* ---------------------------------------------------------------------------
* Core, low-side switch and inductor from a preset state, FIRE held high,
* 20 clock periods.
* ---------------------------------------------------------------------------
.include $ROOT/benches/stage.inc

.control
set num_threads=1
save i(l1) v(xlsw.gn) i(vout) i(vdd) v(vout) v(vdd)
tran 1n 49u 0 50n uic
let il = i(l1)
let ngate = v(xlsw.gn)
let iout = i(vout)
let idd = -i(vdd)
let vout = v(vout)
let vdd = v(vdd)
write zcs_mc.raw il ngate vdd vout iout idd
.endc
.end
