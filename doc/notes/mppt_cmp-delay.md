# mppt_cmp: delay at 2 mV overdrive (open)

The comparator's delay with 2 mV beyond its trip point, from 10 mV on the other
side, is 2.7 us at tt and 7.1 us at slow, against 300 ns at slow. Offset, supply
current and off current meet their budgets.

Cause: the delay is set by C dV / (gm Vod). The mirror load needs 60 um2 per
device for 0.5 mV of offset sigma, so the mirror node carries about 1 pF of gate,
and the 150 nA budget at tt leaves 6 nA of bias at slow (rhigh bias, VDD 0.8 V).
A 300 ns delay at slow needs about 100 nA per input device there, several times
the budget at tt.

Not fixed. Options: a larger current budget, a bias that holds its current at
0.8 V, or a low-gain preamplifier ahead of the mirror stage.
