# mppt_cmp: delay at 2 mV overdrive (open)

The comparator's delay with 2 mV beyond its trip point, from 10 mV on the other
side, is 2.9 to 3.6 us against 300 ns at slow (signoff sim mppt_offset, corners
tt, slow and fast, schematic):

| corner | rise, 50 mV | fall, 50 mV | rise, Voc/2 | fall, Voc/2 | delay_ns |
|---|---|---|---|---|---|
| tt | 1894 ns | 2528 ns | 1900 ns | 3447 ns | 3447 |
| slow | 1818 ns | 2760 ns | 1827 ns | 3603 ns | 3603 |
| fast | 1941 ns | 2034 ns | 1987 ns | 2938 ns | 2938 |

With the rhigh bias the figure was 2743 ns at tt and 7089 ns at slow. The bias
from iref's IBM (22 to 28 nA over corners) gives the tail 4 x IBM at every
corner, so the slow corner is no longer the worst, but the first stage is not
faster at tt.

**Cause.** A 2 mV overdrive unbalances the tail's 100 nA by gm x 2 mV, about
3.4 nA at slow. out1 (about 7 fF) must swing from where the previous input left
it to the second stage's trip: from about 50 mV (the mirror output in triode,
10 mV below) or from near the tail (the input device in triode, 10 mV above)
to near the mirror's diode voltage, 0.25 to 0.35 V. At VHOLD = Voc/2 the tail,
and with it out1's upper rest, sit 50 mV higher, so the fall there is the
slowest case. The mirror's diode node (two 60 um2 devices, kept for the offset
spread) adds its own pole of a few hundred ns.

**Attempts**, each in its own record:

1. a mirror of 8 um2 and a faster second-stage input: 0.55 / 0.27 us at slow, but the pair in
   triode and CMP stuck high at fast (doc/notes/mppt_cmp-delay-attempt-1.md);
2. out1 clamped by a follower from a mirror replica: 0.29 / 0.44 us at slow, offset -4 to
   -9 mV at tt (doc/notes/mppt_cmp-delay-attempt-2.md);
3. three stages with the offset devices on quiet gates: 519 ns at slow with every other mppt
   row met at 2.5 times the current, 421 ns with sigma 1.03 mV
   (doc/notes/mppt_cmp-delay-attempt-3.md).

**Not fixed.** Options left: clamps of out1 on both sides built from replicas
of the mirror and input devices at their own lengths, a preamplifier of low
gain (diode or resistor loads) ahead of the mirror stage so that no node swings
more than about 50 mV, or a larger current budget than 150 nA at tt.
