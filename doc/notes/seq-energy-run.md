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

**Now.** The benches carry the co-simulated sequencer only; its output
buffers are transistors and their energy is counted, the flops' is not. The
open item stands in `signoff/pending` (key `logic_energy`) with the figures
above; the sequencer's leakage at fast alone is 0.59 to 0.82 uA
(seq-leakage-fast.md).
