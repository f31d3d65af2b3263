# seq: cell netlist runs that land on wrong states, stall, or take minutes

**Seen.** With the mapped netlist as the kit's cells alone, ngspice stepped
across latch flips and miscounted: at tt the second counter pair toggled in
period 2 instead of 4, which a rerun with 50 ps steps through each edge did
not show, and at fast SAMPLE rose in period 44. Other runs stopped on
"timestep too small" 0.6 ns into a CLK edge, at a node that changed from
run to run. A run from reset to period 70 of three copies took over five
minutes at tt and stopped.

**Cause.** The nets between cells carried no linear capacitance, so the
step control saw no charge move at a latch's output and stretched its
steps across the flip. The stops come from the PSP models' gate current
(`seq-timestep-stall.md`). At slow, the sparse solver spent two thirds of
the run reordering its matrix.

**Fix.**
- `rtl/netlist_spice.py` puts an estimated wire load on every net, 0.5 fF
  per cell pin and at least 1 fF, through the kit's `cparasitic`.
- `benches/seq_tran.sp` forces steps of 0.25 ns through the first 2 ns of
  each CLK edge and uses KLU (three times faster at slow).
- The copies start in period 59 from flop states that
  `benches/seq_preset.py` takes from the gate-level netlist in Icarus, with
  .nodeset on every net so that the operating point converges.

Two copies through the guard into both kinds of run then take 41 to 51 s at
each corner with no stop, and every period's outputs come out right. A
finer step (50 ps) moves the per-period charge by about 2 %.
