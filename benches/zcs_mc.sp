* zcs_mc.sp -- zero-current switching under mismatch
* ---------------------------------------------------------------------------
* Core, low-side switch and inductor from a preset state, FIRE high from
* tfire (benches/stage.inc), 24 clock periods; the last 20 are measured,
* from 21 us, when zcs's bias is within 0.1 % of its final value at slow.
* ---------------------------------------------------------------------------
.param tfire=12u
* the core's schematics: the specification sets this row on the schematic
.include $ROOT/ip/core.spice
.include $ROOT/benches/stage.inc

.control
set num_threads=1
save i(l1) v(xlsw.gn) v(xcore.xpsw.gp2) i(vout) i(vdd) v(vout) v(vdd) v(lx)
tran 1n 61u 0 50n uic
let il = i(l1)
let ngate = v(xlsw.gn)
let p2g = v(xcore.xpsw.gp2)
let iout = i(vout)
let idd = -i(vdd)
let vout = v(vout)
let vdd = v(vdd)
let lx = v(lx)
write zcs_mc.raw il ngate p2g vdd vout iout idd lx
.endc
.end
