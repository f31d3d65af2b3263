* ============================================================================
* hold.sp -- foc_sh sample and 8.2 ms hold, loaded by mppt_cmp
* ============================================================================
* The comparator runs on iref's IBM through the hold, so the gate current
* into VHOLD is that of its biased input pair.
* Pause of 64 clock periods from 2 us (DIV_EN), SAMPLE over periods 56-62,
* GUARD in period 63, then an 8.2 ms hold while the converter keeps VIN at
* 0.9 Voc/2 with a 365 kHz, +-6 mV triangle ripple. The generator source
* behind 100 ohm carries the square wave that makes that ripple on 220 nF.

* abstol 0.1 pA: the hold node is moved by pA of gate current, and with
* the default 1 pA the latch's flip at 247 us at fast ends in a time step
* too small
.option method=gear reltol=1e-4 abstol=1e-13

* supply
vdd    vdd    0      {vdd}

* generator: Voc in the pause, then the converter's mean and ripple
vlev   g1     0      pwl(0 {voc}  130u {voc}  130.01u {0.45*voc-0.006-0.1933})
vtri   g2     g1     pulse(0 0.012  130u 1.37u 1.37u 0 2.74u)
vsqr   gen    g2     pulse(0 0.3866 130u 1n 1n 1.369u 2.74u)
rth    gen    vin    100
cin    vin    0      220n
cvin   vin    0      1p

* sequencer outputs through 1 kohm
vdiv   divg   0      pwl(0 0  2u 0  2.002u {vdd}  130u {vdd}  130.002u 0)
vsmp   smpg   0      pwl(0 0  114u 0  114.002u {vdd}  128u {vdd}  128.002u 0)
vgrd   grdg   0      pwl(0 0  128u 0  128.002u {vdd}  130u {vdd}  130.002u 0)
vmen   meng   0      {vdd}
rdiv   divg   div    1k
rsmp   smpg   smp    1k
rgrd   grdg   grd    1k
rmen   meng   men    1k

* device under test and its comparator load, biased by iref as in the core
xsh    vin    vhold  vlow   div    smp   vdd   0    ibl    foc_sh
xcmp   vin    vlow   vhold  grd    men   vdd   0    cmp    ibm    mppt_cmp
xref   men    vdd    0      ibz    ibm   ibl   iref
ccmp   cmp    0      5f

.ic v(vin)={0.45*voc} v(vhold)=0
.save v(g1) v(vin) v(vhold) v(cmp)

.control
set num_threads=1
tran 20n 8330u 0 0.4u
meas tran v_oc      find v(g1)    at=100u
meas tran v_sample  find v(vhold) at=129u
meas tran v_end     find v(vhold) at=8328u
meas tran vin_hold  avg  v(vin)   from=300u to=8328u
meas tran cmp_swing pp   v(cmp)   from=300u to=8328u
let drift_mv    = abs(v_end - v_sample)*1e3
let ratio       = v_sample/v_oc
let vhold_mv    = v_sample*1e3
let vin_hold_mv = vin_hold*1e3
echo "drift_mv = $&drift_mv"
echo "ratio = $&ratio"
echo "vhold_mv = $&vhold_mv"
echo "vin_hold_mv = $&vin_hold_mv"
echo "cmp_swing = $&cmp_swing"
.endc

.end
