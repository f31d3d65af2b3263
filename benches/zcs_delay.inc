* zcs_delay.inc -- the power-stage run of zcs_delay.sp and zcs_delay_sch.sp
* ---------------------------------------------------------------------------
* FIRE rises at a CLK fall once the bias has settled (24 us: benches/stage.inc),
* so the first fired period begins with N on, LX near 0 and the comparator
* off, as after a skipped period in the IP. 21 fired periods. With FIRE at
* 12 us the bias was still settling at slow and the first period's delay read
* 7.06 ns against 5.05 to 5.79 ns in the later ones (doc/notes/zcs-delay-bench-bias.md).
* ---------------------------------------------------------------------------
.param tfire=24u
.include $ROOT/benches/stage.inc

.control
set num_threads=1
save i(l1) v(xlsw.gn) v(xcore.xpsw.gp2) v(pon) v(lx) v(vout) v(vdd) v(xcore.vh)
tran 1n 67u 0 50n uic
let il = i(l1)
let ngate = v(xlsw.gn)
let p2g = v(xcore.xpsw.gp2)
let pon = v(pon)
let lx = v(lx)
let vout = v(vout)
let vdd = v(vdd)
let vh = v(xcore.vh)
write zcs_delay_run.raw il ngate p2g pon lx vout vdd vh

.endc
