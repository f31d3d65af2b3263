# zcs: comparator tripped early after enable

**Seen.** In the first power-stage run at tt (Voc 0.2 V, 1.1 V) the output switch
opened with about 4 mA still in the inductor, and the rest of the current went
through the P1 drain-well diode.

**Cause.** The common-gate input pair had 10 um2 devices. With about 3 uA per
branch, the shared gate node G needed some 16 ns to slew from VOUT down to its
operating point after enable, and meanwhile the B branch could not hold its
output high. The output crossed the inverter threshold, the latch armed and
then tripped.

**Fix.** Input devices of 4/0.5 um (about 40 fF on G) and sinks of L = 2 um for
output resistance. G settles in about 3 ns, and the DC trip point is within
0.5 mV of zero before the intended early-trip offset is added.
