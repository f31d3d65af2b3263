* zcs_power.sp -- energy per pulse and off current of zcs
* ---------------------------------------------------------------------------
* The board of benches/stage.inc around the core's blocks, with zcs on taps
* of its own at VDD, VOUT and LX. FIRE is high from tfire to 20 us (four
* fired periods), then low with CLK running: MEN high to 30 us, then low.
* Energy per pulse: all that zcs draws through its three pins over each of
* the last two fired periods (CLK rise to CLK rise), the larger of the two.
* Off current: the mean of the three pins over 26-30 us (MEN high, comparator
* off) and over 36-40 us (MEN low), the larger of the two.
* ---------------------------------------------------------------------------
.param tfire=12u

* core with zcs on its own taps
.subckt core_taps LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP MEN
XPSW  LX VOUT VH VDD VSS PON NG DAMP              psw
XHDIV VDD VH VSS CLK                              hdiv
VZD   VDD  VDDZ  0
VZO   VOUT VOUTZ 0
VZL   LX   LXZ   0
XZCS  LXZ VOUTZ VDDZ VSS NG NOFF CLK RST_N PON DAMP IBZ zcs
XIREF MEN VDD VSS IBZ IBM IBL                     iref
VIBM  IBM VSS 0
VIBL  IBL VSS 0
XCVH  VH VSS cparasitic c=40f
.ends core_taps

* generator, input capacitor charged to Voc/2 at tfire, inductor with ESR
Vsrc  src   0    {voc}
Rth   src   vin  100
Cin   vin   0    220n ic={voc*(1-0.5*exp(tfire/22u))}
Cvb   vin   0    1p
L1    vin   lxl  20u  ic=0
Resr  lxl   lx   2.09
Clx   lx    0    3p

* storage node and controller supply
Vout  vout  0    {vdd}
Vdd   vdd   0    {vdd}

* clock, reset, FIRE and MEN through 1 kohm, 2 ns edges
Vclk  clks  0    pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk  clks  clk  1k
Vrst  rsts  0    pwl(0 0 0.3u 0 0.302u {vdd})
Rrst  rsts  rst_n 1k
Vfir  fires 0    pwl(0 0 {tfire} 0 {tfire+2n} {vdd} 20u {vdd} 20.002u 0)
Rfir  fires fire 1k
Vmen  mens  0    pwl(0 {vdd} 30u {vdd} 30.002u 0)
Rmen  mens  men  1k

XCORE lx vout vdd 0 ng noff clk rst_n pon damp men core_taps
XLSW  lx vin vdd 0 clk fire pon damp ng noff lsw
XCLX  lx   0 cparasitic c=150f
XCVO  vout 0 cparasitic c=150f

.ic v(xcore.vh)={vdd/2}
.include $ROOT/benches/steps.inc
.option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-16
* The stacked off devices in zcs leave nodes held by pA only, where ngspice
* stops on a timestep too small at a 1 uV node tolerance: 1 Tohm from every
* node and 10 uV
.option rshunt=1e12 vntol=1e-5

.control
set num_threads=1
save v(vout) v(lx) i(v.xcore.vzd) i(v.xcore.vzo) i(v.xcore.vzl) v(xlsw.gn)
tran 1n 40u 0 50n uic
let pz = v(vout)*i(v.xcore.vzd) + v(vout)*i(v.xcore.vzo) + v(lx)*i(v.xcore.vzl)
let iz = i(v.xcore.vzd) + i(v.xcore.vzo) + i(v.xcore.vzl)
meas tran e1 integ pz from=17u to=19u
meas tran e2 integ pz from=19u to=21u
meas tran ion  avg iz from=26u to=30u
meas tran ioff avg iz from=36u to=40u
meas tran fourth when v(xlsw.gn)=0.4 rise=4
let e_pj = 1e12*(e1 + e2 + abs(e1 - e2))/2
let ioff_na = 1e9*(ion + ioff + abs(ion - ioff))/2
let men_on_na = 1e9*ion
let men_off_na = 1e9*ioff
echo "e_pj = $&e_pj"
echo "ioff_na = $&ioff_na"
echo "ioff_men_on_na = $&men_on_na"
echo "ioff_men_off_na = $&men_off_na"
.endc
.end
