* ============================================================================
* psw_leak.sp -- output switch idle draw and on-resistance
* ============================================================================
* Idle: psw off (PON, NG low, DAMP high) with its midpoint divider running,
* LX on the generator at Voc = 0 through the inductor. A second divider
* alone on its own supply gives the divider's share, which is taken off.
* On: a second psw held on, LX driven 50 mV above VOUT.

.option method=gear reltol=1e-4

* supplies: idle pair, reference divider, on-resistance
vout   vout   0      {vdd}
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}
vvo2   vout2  0      {vdd}
vdd2   vdd2   0      {vdd}

* clock and controls through 1 kohm, 2 ns edges
vclk   clks   0      pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk   clks   clk    1k
rclkr  clks   clkr   1k
vlo    los    0      0
rpon   los    pon    1k
rng    los    ng     1k
vhi    his    0      {vdd}
rdamp  his    damp   1k
vhi2   his2   0      {vdd}
rpon2  his2   pon2   1k
rng2   los    ng2    1k
rdmp2  los    damp2  1k

* idle: generator at 0 V behind 100 ohm, 220 nF, inductor with its ESR
rth    0      vin    100
cin    vin    0      220n
l1     vin    lxl    20u
resr   lxl    lx     2.09
clx    lx     0      3p
xsw    lx     vout   vh     vdd    0      pon    ng     damp   psw
xdiv   vdd    vh     0      clk    hdiv
xref   vddr   vhr    0      clkr   hdiv

* on: LX 50 mV above VOUT
vlx2   lx2    0      {vdd+0.05}
xsw2   lx2    vout2  vh2    vdd2   0      pon2   ng2    damp2  psw
xdiv2  vdd2   vh2    0      clk    hdiv

.ic v(vh)={vdd/2} v(vhr)={vdd/2} v(vh2)={vdd/2}
.save i(vout) i(vdd) i(vddr) i(vlx2) v(vh) v(vdd)

.control
set num_threads=1
tran 10n 40u
meas tran iout  avg i(vout) from=20u to=40u
meas tran idd   avg i(vdd)  from=20u to=40u
meas tran iref  avg i(vddr) from=20u to=40u
meas tran ilx   avg i(vlx2) from=30u to=40u
let ivout_na  = -iout*1e9
let ivdd_na   = (-idd + iref)*1e9
let ileak_na  = ivout_na + ivdd_na
let ron_ohm   = 0.05/(-ilx)
echo "ileak_na = $&ileak_na"
echo "ivout_na = $&ivout_na"
echo "ivdd_na = $&ivdd_na"
echo "ron_ohm = $&ron_ohm"
.endc

.end
