# mppt_cmp delay, attempt 2: out1 clamped by a follower from a mirror replica (not kept)

One of three recorded attempts at mppt_delay (300 ns at slow, 2 mV overdrive); the cause and
the figures before are in doc/notes/mppt_cmp-delay.md, attempt 1 in
doc/notes/mppt_cmp-delay-attempt-1.md. Scratch decks of the step test, VHOLD 50 mV, schematic,
on the circuit of attempt 1:

| change | slow rise / fall | what went wrong |
|---|---|---|
| mirror 0.5/16 um and xn3 0.15/0.5 um as in attempt 1, out1 held within 100 mV below the mirror's diode by an NMOS follower from a replica of the mirror (enabled while CMP is low) | 0.29 / 0.44 us | offset -4 to -9 mV at tt: the replica and clamp devices of other lengths than the mirror set a clamp current at balance; fall still limited by out1's upper rest |

Neither this clamp nor the small mirror of attempt 1 was finished: the offset spread needs
the mirror at 15 um2 or more, and a clamp of out1 needs a current at balance that tracks the
mirror at every corner.
