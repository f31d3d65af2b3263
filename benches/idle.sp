* idle.sp -- current from the storage node with the generator at 0 V
* ---------------------------------------------------------------------------
* Clock running, one pause (sample and guard) and 40 periods of the skipped
* run. meas/idle.py weights the pause by 64 and the run by 4032 of 4096.
* ---------------------------------------------------------------------------
.include $ROOT/benches/whole.inc

.control
set num_threads=1
set xtrtol=1
save i(vout) i(vdd) v(vout) v(vdd) v(xdut.fire) v(xdut.cmp)
tran 1n 214u 0 50n uic
let iout = i(vout)
let idd = -i(vdd)
let vout = v(vout)
let vdd = v(vdd)
let fire = v(xdut.fire)
let cmp = v(xdut.cmp)
write idle.raw vout vdd iout idd fire cmp
.endc
.end
