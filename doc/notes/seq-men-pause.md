# seq: the low-Voc guard failed at slow

**Seen.** In the whole-circuit harvest run at slow (0.8 V, -40 C, Voc 0.2 V) no
pulse fired in 410 us: the guard read CMP high in period 63 and skipped the run.

**Cause.** MEN turned the comparator on only from period 56. Its rhigh bias,
a few nA at slow, took over 10 us to start, and until then CMP was high, then
low, then late. A bench with MEN switched on at the same time showed the same
on foc_sh and mppt_cmp alone.

**Fix.** MEN is high through the whole pause (reset value 1, set at the edge
that starts period 0, which the output gate now clocks). The comparator has
112 us to start before SAMPLE. The cost is its current over 56 more periods of
4096.

**Later.** With the bias reference iref on MEN, MEN is low in period 0 of
every frame and while RST_N is low, so that iref restarts each frame, and high
from period 1; the comparator then has 110 us before SAMPLE.
