# seq: outputs clocked at full rate in idle

The first netlist clocked the four output flops (FIRE, SAMPLE, GUARD, MEN)
on every CLK fall beside the 6-bit prescaler. In seq_tran at tt this drew
0.17 uA mean from VDD, 10 flops each taking about 30 fJ per clock period,
which scales past the 0.2 uA idle budget at fast (1.3 V, 85 C) before any
leakage.

Fix: the output flops sit behind a second sg13g2_lgcp_1 gate, enabled for
the edge that starts period 0, from the edge that starts period 56 to the
one that starts period 64, and through a passed run. A skipped run now
clocks the prescaler and the two gates only.

**Later.** The twisted-ring counter that replaced the prescaler
(`seq-fewest-cells.md`) needs no clock gate: each pair is clocked by the
one before it, SAMPLE's flop once per 64 periods, and FIRE's only while MEN
is high.
