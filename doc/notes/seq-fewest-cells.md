# seq: the cells' idle current at fast is over its budget

**Seen.** The architecture gives the sequencer 0.45 uA at fast (1.3 V, 85 C),
leakage and clocking together. The fewest-cells design (38 cells, 15 of
them sg13g2_dfrbpq_1) draws 0.521 uA there as a frame mean with every run
skipped (bench `seq_tran`, fast, schematic with estimated wire loads): 0.520
uA through a skipped run, 0.588 uA through the pause. At tt it draws 0.061 uA
and at slow 0.038 uA.

**Cause.** The state itself costs most of it. The frame needs 12 bits of
count, the guard's result, and registers for FIRE and SAMPLE, and a
dfrbpq_1 leaks 19.7 to 29.2 nA at fast whatever its state (transient runs of
the cell in all eight CLK, D and Q states); it leaks least with D equal to Q.
Fifteen flops are 0.37 uA before any gate or clock edge, and the kit has no
flop or latch that leaks less per bit (dlhq_1 leaks 15 to 21 nA, and a
counter bit needs two latches). The 23 gates add about 60 nA in the skipped
run, and clocking the first counter pair, MEN and CLK's inverter about 75 nA.

**Tried.**
1. The first netlist: a 6-bit prescaler at full rate, the frame count behind
   a clock gate, every output registered (66 cells, 18 flops, two
   sg13g2_lgcp_1): 0.59 to 0.82 uA of leakage alone at fast
   (`seq-leakage-fast.md`), plus its clocking.
2. A ripple binary counter: each toggle flop holds D unlike Q all the time
   (29 nA with its inverter's 3 nA), so twelve of them leak 0.37 uA on
   their own; not built past the estimate.
3. The present design: six twisted-ring pairs, in which one flop of each
   pair holds D unlike Q; decoded DIV_EN and GUARD, SAMPLE clocked once per
   64 periods by a decode, MEN as the guard's register, FIRE's clock gated
   by MEN. Measured above.

**Now.** The budget stands unmet (`signoff/pending`, row
`sequencer_idle`). The remaining step is the architecture's fallback: the
cells on VH behind level shifters.
