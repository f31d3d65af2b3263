* ============================================================================
* mppt_offset.sp -- mppt_cmp offset, 2 mV overdrive delay, supply current
* ============================================================================
* mppt_cmp biased by iref, as in the core; MEN drives both, and iref has a
* supply of its own so that i(vdd) is the comparator's alone.
* Pass 1: off current, then slow input ramps through VHOLD = 50 mV and
* VHOLD = Voc/2. Passes 2 and 3: steps to 2 mV beyond the measured trip
* point at each VHOLD, from 10 mV on the other side. Pass 4: VIN = VHOLD,
* both at 0 (the pause at Voc 0), then both at 50 mV.

.option method=gear reltol=1e-4

* supply and controls
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}
vmen   meng   0      pwl(0 0  5u 0  5.002u {vdd})
rmen   meng   men    1k
vgrd   guard  0      0
vlow   vlow   0      0.025

* inputs: vin = ramp + trim
vhold  vhold  0      pwl(0 0.05  230u 0.05  232u {voc/2})
vbase  vbase  0      pwl(0 0.04  20u 0.04  220u 0.06  230u 0.06  232u {voc/2-0.01}
+                        240u {voc/2-0.01}  440u {voc/2+0.01})
vtrim  vin    vbase  0

* device, its bias and its sequencer load
xref   men    vddr   0      ibz    ibm  ibl  iref
xdut   vin    vlow   vhold  guard  men  vdd  0  cmp  ibm  mppt_cmp
ccmp   cmp    0      5f

.save v(vdd) v(vin) v(vbase) v(vhold) v(cmp) i(vdd)

.control
set num_threads=1

* pass 1: off current, trip points, on current
tran 10n 450u
meas tran vdd_v     avg v(vdd)    from=1u   to=5u
meas tran ioff      avg i(vdd)    from=3u   to=5u
meas tran cmp_off   max v(cmp)    from=1u   to=5u
meas tran ion_low   avg i(vdd)    from=15u  to=20u
let vmid = vdd_v/2
meas tran t_lo      when v(cmp)=vmid rise=1 from=20u  to=225u
meas tran vin_lo    find v(vin)   at=t_lo
meas tran vh_lo     find v(vhold) at=t_lo
meas tran ion_high  avg i(vdd)    from=222u to=228u
meas tran t_hi      when v(cmp)=vmid rise=1 from=240u to=445u
meas tran vin_hi    find v(vin)   at=t_hi
meas tran vh_hi     find v(vhold) at=t_hi
let voff_lo  = vin_lo - vh_lo
let voff_hi  = vin_hi - vh_hi
let ioff_na  = -ioff*1e9
let ia       = -ion_low*1e9
let ib       = -ion_high*1e9
let icmp_na  = (ia + ib + abs(ia - ib))/2
let cmp_off_mv = cmp_off*1e3
set vddv     = $&vdd_v
set vh2      = $&vh_hi
set voffl    = $&voff_lo
set voffh    = $&voff_hi
set ioffn    = $&ioff_na
set icmpn    = $&icmp_na
set cmpoff   = $&cmp_off_mv

* pass 2: steps at VHOLD = 50 mV
alter @vhold[pwl] = [ 0 0.05 80u 0.05 ]
alter @vmen[pwl]  = [ 0 $vddv 80u $vddv ]
alter @vbase[pwl] = [ 0 0.04 10u 0.04 10.002u 0.052 30u 0.052 30.002u 0.06 50u 0.06 50.002u 0.048 80u 0.048 ]
alter vtrim dc = $voffl
tran 2n 80u
let vmid = $vddv/2
meas tran tr_lo  trig v(vbase) val=0.046 rise=1 targ v(cmp) val=vmid rise=1
meas tran tf_lo  trig v(vbase) val=0.054 fall=1 targ v(cmp) val=vmid fall=1
set trl = $&tr_lo
set tfl = $&tf_lo

* pass 3: steps at VHOLD = Voc/2
let s1 = $vh2 - 0.01
let s2 = $vh2 + 0.002
let s3 = $vh2 + 0.01
let s4 = $vh2 - 0.002
alter @vhold[pwl] = [ 0 $vh2 80u $vh2 ]
alter @vbase[pwl] = [ 0 $&s1 10u $&s1 10.002u $&s2 30u $&s2 30.002u $&s3 50u $&s3 50.002u $&s4 80u $&s4 ]
alter vtrim dc = $voffh
tran 2n 80u
let vmid = $vddv/2
let m1 = $vh2 - 0.004
let m2 = $vh2 + 0.004
meas tran tr_hi  trig v(vbase) val=m1 rise=1 targ v(cmp) val=vmid rise=1
meas tran tf_hi  trig v(vbase) val=m2 fall=1 targ v(cmp) val=vmid fall=1

set trh = $&tr_hi
set tfh = $&tf_hi

* pass 4: equal inputs at 0 from MEN's rise, then at 50 mV
alter @vmen[pwl]  = [ 0 0 5u 0 5.002u $vddv 100u $vddv ]
alter @vhold[pwl] = [ 0 0 50u 0 52u 0.05 100u 0.05 ]
alter @vbase[pwl] = [ 0 0 50u 0 52u 0.05 100u 0.05 ]
alter vtrim dc = 0
tran 10n 100u
meas tran ieq0     avg i(vdd) from=30u to=50u
meas tran cmp0_max max v(cmp)  from=30u to=50u
meas tran cmp0_min min v(cmp)  from=30u to=50u
meas tran ieq50    avg i(vdd) from=80u to=100u
meas tran cmp50_max max v(cmp) from=80u to=100u
meas tran cmp50_min min v(cmp) from=80u to=100u
let vddn  = $vddv
let ieq0_na  = -ieq0*1e9
let ieq50_na = -ieq50*1e9
let ieq_na   = (ieq0_na + ieq50_na + abs(ieq0_na - ieq50_na))/2
let lo0   = abs(cmp0_max)
let hi0   = abs(vddn - cmp0_min)
let lo50  = abs(cmp50_max)
let hi50  = abs(vddn - cmp50_min)
let rail0  = (lo0 + hi0 - abs(lo0 - hi0))/2/vddn*100
let rail50 = (lo50 + hi50 - abs(lo50 - hi50))/2/vddn*100
let eq_rail_pct = (rail0 + rail50 + abs(rail0 - rail50))/2
let cmp0_v  = (cmp0_max + cmp0_min)/2
let cmp50_v = (cmp50_max + cmp50_min)/2

* figures
let tr_hi = $trh
let tf_hi = $tfh
let tr_l = $trl
let tf_l = $tfl
let d1 = (tr_l + tf_l + abs(tr_l - tf_l))/2
let d2 = (tr_hi + tf_hi + abs(tr_hi - tf_hi))/2
let delay_ns      = (d1 + d2 + abs(d1 - d2))/2*1e9
let delay_rise_ns = tr_l*1e9
let delay_fall_ns = tf_l*1e9
let delay_hi_ns   = d2*1e9
let voff_mv    = $voffl*1e3
let voff_hi_mv = $voffh*1e3
echo "voff_mv = $&voff_mv"
echo "voff_hi_mv = $&voff_hi_mv"
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_hi_ns = $&delay_hi_ns"
echo "icmp_na = $icmpn"
echo "ioff_na = $ioffn"
echo "cmp_off_mv = $cmpoff"
echo "ieq0_na = $&ieq0_na"
echo "ieq50_na = $&ieq50_na"
echo "ieq_na = $&ieq_na"
echo "cmp_eq0_v = $&cmp0_v"
echo "cmp_eq50_v = $&cmp50_v"
echo "eq_rail_pct = $&eq_rail_pct"
.endc

.end
