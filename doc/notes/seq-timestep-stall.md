# seq: the cell netlist in ngspice stalls and flips latches

seq_tran on the mapped netlist stopped with "timestep too small" at CLK or
RST_N edges. A bench of two sg13g2_dfrbpq_1 failed in 8 of 18 runs with the
kit's model cards; with swigate = 0 in a private copy of the cards (gate
current off) it passed 18 of 18, so the PSP gate-current model stalls
Newton. Tolerances, gear, KLU, pivrel and rshunt only moved the failures.

Dummy PWL breakpoints that force 0.5 to 2 ns steps into each CLK and CMP
edge carry the run through at tt (57 pulses, no errors, 10 minutes for
400 us), but at fast the prescaler missed toggles, which a rerun with
20 ps steps through each CLK fall did not show: steps that span a latch
flip can land on the wrong state. Correct cell-level runs need steps of
tens of picoseconds through every edge, so the whole-circuit benches run
the sequencer in Icarus (d_cosim) behind transistor buffers.

**Later.** Estimated wire loads, 0.25 ns steps through each CLK edge and
copies started mid-frame carry the cell netlist through at every corner in
under a minute (`seq-cell-steps.md`).
