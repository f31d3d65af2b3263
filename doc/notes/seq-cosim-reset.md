# seq: co-simulated sequencer left its upper counter unknown

**Seen.** In the first idle run with the twisted-ring counter at fast, the
co-simulated sequencer's pins stayed low through the pause: DIV_EN never
rose, so nothing was sampled, and the run's 1.62 uA was no idle figure. The
RTL passed its testbench and reset test.

**Cause.** `rtl/seq_cosim.sv` held each pin at a known level from time 0, so
RST_N started low with no edge and the flops' `negedge RST_N` never ran. The
first netlist had hidden this: its flops were all clocked by CLK's inverter,
and the first CLK fall inside the reset ran the reset branch. Pairs 4 and 5
of the new counter are clocked by pair 3's y, which reset leaves low, so
they stayed unknown and so did every decode of the pause.

**Fix.** The wrapper's pins start unknown, so RST_N's first level is an
edge, as a pin that is low at power-up is for the part. A stand-alone deck of
the co-simulated sequencer then has DIV_EN and MEN at VDD in the pause.
