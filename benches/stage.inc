* ============================================================================
* stage.inc -- board around the core, low-side switch and inductor
* ============================================================================
* The core comes from the deck: zcs_mc and zcs_delay_sch include its
* schematics, zcs_delay takes it drawn and extracted, a listed cell of
* signoff/reuboost.toml.

* The bias of zcs (iref's IBZ into about 2 pF of sink gates) settles within
* about 20 us of MEN rising at slow (IBZ's gate 0.416 V at 14 us, 0.4265 V at
* 20 us, 0.4271 V from 30 us; scratch run of zcs_delay at slow, Voc 0.1 V,
* schematic), which in the IP happens at the start of the 128 us pause. Here
* MEN is high from the start and FIRE rises at tfire, a CLK fall that each
* deck sets before it includes this board. The generator is held at Voc/2
* until tfire, so Cin sits at Voc/2 when FIRE rises, as in the loop.

* generator, input capacitor, inductor with its ESR
Vsrc  src   0    pwl(0 {voc/2} {tfire-2n} {voc/2} {tfire} {voc})
Rth   src   vin  100
Cin   vin   0    220n ic={voc/2}
Cvb   vin   0    1p
L1    vin   lxl  20u  ic=0
Resr  lxl   lx   2.09
Clx   lx    0    3p

* storage node and controller supply
Vout  vout  0    {vdd}
Vdd   vdd   0    {vdd}

* clock, reset and FIRE through 1 kohm, 2 ns edges
Vclk  clks  0    pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk  clks  clk  1k
Vrst  rsts  0    pwl(0 0 0.3u 0 0.302u {vdd})
Rrst  rsts  rst_n 1k
Vfir  fires 0    pwl(0 0 {tfire} 0 {tfire+2n} {vdd})
Rfir  fires fire 1k
Vmen  mens  0    {vdd}
Rmen  mens  men  1k

XCORE lx vout vdd 0 ng noff clk rst_n pon damp men ibm ibl core
XLSW  lx vin vdd 0 clk fire pon damp ng noff lsw
XCLX  lx   0 cparasitic c=150f
XCVO  vout 0 cparasitic c=150f

* divider output preset
.ic v(xcore.vh)={vdd/2}
* fine steps after each CLK fall
.include $ROOT/benches/steps.inc
.option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-16
* The stacked off devices in zcs leave nodes held by pA only, where ngspice
* stops on a timestep too small at 1 uV and 10 pA: 1 Tohm from every node,
* 10 uV and 100 pA. No bench of this board reads a current below 0.1 uA.
* Gear in every attempt of benches/run_deck.py: with trapezoidal steps one
* 1 ns step once flipped the PON latch at fast, Voc 0.06 V, as a false trip.
.option rshunt=1e12 vntol=1e-5 abstol=1e-10 method=gear
