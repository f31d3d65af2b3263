# Whole-circuit benches: the sequencer's own energy is not in the figures

**Tried.** The whole-circuit benches run the sequencer in Icarus through
d_cosim. To charge its own energy to pctrl_uw and ivout_ua, a second ngspice
run simulated its standard-cell netlist alone at the same corner, with the
comparator output recorded in the first run replayed into it (and with the
pause clocked at 100 ns, for measurements after it).

**Seen.** At tt the replay ran 410 us in about 10 minutes and gave 0.22 uW
(harvest at tt, Voc 0.2 V, 1.1 V: 2.08 uW without, 2.30 uW with the logic;
efficiency 81.1 and 80.9 %). At slow and fast it stopped on "timestep too
small" at clock edges, also with breakpoints just after each edge, with a
2 ns maximum step and with gear and rshunt. A 140 us run at fast with coarse
steps also counted wrongly (see seq-timestep-stall.md).

**Now.** The same command bench runs `benches/seq_tran.sp` at the same
corner after the whole circuit: two copies of the cell netlist started mid-frame
(`seq-cell-steps.md`), about 45 s. It gives the cells' charge per clock
period of each kind (pause, skipped run, passed run, and the extra of a CMP
edge, a FIRE edge and a period with FIRE high), and `meas/seq_energy.py`
adds the charge of every period of the whole-circuit run's window from the
sequencer's pins, which `benches/run_deck.py` records in that run. The
co-simulation's output buffers now run from a supply of their own, so their
current is not counted twice.
