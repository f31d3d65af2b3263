# seq: one clock inverter per flop after mapping

Yosys folds the CLK inverter into negative-edge flops, and dfflibmap then
maps each of them onto sg13g2_dfrbpq_1 with its own sg13g2_inv_1 on CLK.
The first mapped netlist had ten inverters on CLK, separate from the one
that feeds the clock gates, so ten extra cells switched every period and
the clock domains no longer shared one edge.

Fix: rtl/synth.tcl runs opt_merge after dfflibmap, which merges the
identical inverters before abc. The mapped netlist has one inverter on CLK
(clock_n), driving the prescaler, the output flops' gate and the frame
gate.

**Later.** The present netlist takes every flop's clock from a placed
inverter or a counter pin, so dfflibmap adds no inverter and opt_merge is no
longer run.
