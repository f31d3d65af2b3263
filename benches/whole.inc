* ============================================================================
* whole.inc -- board around the whole circuit
* ============================================================================
* The core (output switch, midpoint divider, zcs, iref) is a listed cell of
* signoff/reuboost.toml, drawn and extracted: no ip/core.spice here.
.include $ROOT/ip/reuboost.spice

* generator, input capacitor preset at Voc, inductor with its ESR
Vsrc  src   0    {voc}
Rth   src   vin  100
Cin   vin   0    220n ic={voc}
Cvb   vin   0    1p
L1    vin   lxl  20u  ic=0
Resr  lxl   lx   2.09
Clx   lx    0    3p
* the inductor's own capacitance, 1 pF across it (a self-resonance near
* 36 MHz, at the low end of 20 uH chip inductors), and 10 fF at its winding's
* end behind the ESR. Without them the harvest run at slow, 1.1 V, Voc 0.2 V
* stopped on a timestep too small at a CLK edge with every option set of
* benches/run_deck.py (doc/notes/bench-step-control.md)
Cpl   vin   lxl  1p
Clxl  lxl   0    10f

* storage node and controller supply held at VOUT
Vout  vout  0    {vdd}
Vdd   vdd   0    {vdd}

* clock and reset through 1 kohm, 2 ns edges
Vclk  clks  0    pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk  clks  clk  1k
Vrst  rsts  0    pwl(0 0 3u 0 3.002u {vdd})
Rrst  rsts  rst_n 1k

XDUT  vin lx vout vdd 0 clk rst_n reuboost
* fine steps after each CLK fall of the run
.include $ROOT/benches/steps_run.inc
.option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-15
