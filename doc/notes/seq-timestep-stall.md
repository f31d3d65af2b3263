# seq: transient stalls at CLK edges in the cell netlist

seq_tran on the mapped netlist stopped with "timestep too small" at a CLK
or RST_N edge (tt near 30 to 170 us, slow at 4.5 us), naming the node fed
through 1 kohm. A bench of two sg13g2_dfrbpq_1 failed the same way in 3 of
6 runs. The solver entered each edge after steps of up to 1 us, then cut
the step to 1e-18 s without Newton converging. Tighter or looser tolerances,
gear, KLU, pivrel and rshunt each moved the failure but none removed it.

Fix: the deck adds dummy PWL sources whose corners, repeated every period,
force steps of 0.5 to 2 ns through the first 8 ns of each CLK and CMP edge
(and along the RST_N ramp). The two-flop bench then passed 9 of 9 runs
over tt, slow and fast, and seq_tran runs at tt and slow. Runs take longer
(about 10 minutes for 400 us at tt on one thread).
