* harvest.sp -- whole circuit harvesting from the generator model
* ---------------------------------------------------------------------------
* Reset low 3 us, one pause of 64 periods with sample and guard, then the
* run. meas/harvest.py picks a window of at least 100 periods that starts and
* ends on the CLK fall after a skipped period (or, if every period fires,
* on CLK falls 100 periods apart), from 180 us: 25 periods after the pause,
* since at fast, 1.3 V, Voc 0.2 V the loop's mean Vin settles only by about
* 176 us (signoff sim harvest, schematic). The record ends at 430 us: with a
* loop pattern of P periods the window's first event comes within 2P us of
* 180 us and its last within 2P us of 200 us later, so the last CLK fall, at
* 428 us, leaves room for P up to 12. At slow, Voc 0.1 V the loop repeats
* every 12 periods (signoff sim harvest --corner slow, schematic), which a
* record to 410 us cut short.
* ---------------------------------------------------------------------------
.include $ROOT/benches/whole.inc

.control
set num_threads=1
set xtrtol=1
save v(vin) v(clk) v(xdut.fire) v(xdut.cmp) i(vout) i(vdd) v(vout) v(vdd)
tran 1n 430u 0 50n uic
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
