* harvest.sp -- whole circuit harvesting from the generator model
* ---------------------------------------------------------------------------
* Reset low 3 us, one pause of 64 periods with sample and guard, then the
* run. meas/harvest.py picks a window of at least 100 periods that starts and
* ends on the CLK fall after a skipped period.
* ---------------------------------------------------------------------------
.include $ROOT/benches/whole.inc

.control
set num_threads=1
set xtrtol=1
save v(vin) v(clk) v(xdut.fire) v(xdut.cmp) i(vout) i(vdd) v(vout) v(vdd)
tran 1n 385u 0 50n uic
let fire = v(xdut.fire)
let cmp = v(xdut.cmp)
let iout = i(vout)
let idd = -i(vdd)
let vin = v(vin)
let clk = v(clk)
let vout = v(vout)
let vdd = v(vdd)
write harvest.raw vin clk fire cmp vout vdd iout idd
.endc
.end
