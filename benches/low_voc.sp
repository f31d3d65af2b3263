* low_voc.sp -- net charge into the storage node at low Voc
* ---------------------------------------------------------------------------
* One pause with sample and guard, then 47 periods of the run: below the
* guard nothing may fire, above it the pulses must not drain VOUT.
* The guard lets Voc above about 49 / 50 / 53 mV fire at fast / tt / slow
* (VLOW of iref_start over the 0.47 divider).
* Net power breaks even near Voc 77 mV at fast (-7.70 uW at 60 mV, +1.37 at
* 80 mV; -0.39 uW at 75 mV before the inductor's capacitance was on the
* board); at tt and slow it is positive at 60 mV (+4.43 and +4.41 uW, the
* earlier board), lower Voc not run there. signoff sim low_voc, schematic
* (doc/notes/foc_sh-guard-level.md).
* ---------------------------------------------------------------------------
.include $ROOT/benches/whole.inc

.control
set num_threads=1
set xtrtol=1
save v(vout) v(vdd) i(vout) i(vdd) v(xdut.fire) v(xdut.cmp)
tran 1n 226u 0 50n uic
let iout = i(vout)
let idd = -i(vdd)
let vout = v(vout)
let vdd = v(vdd)
let fire = v(xdut.fire)
let cmp = v(xdut.cmp)
write low_voc.raw vout vdd iout idd fire cmp
.endc
.end
