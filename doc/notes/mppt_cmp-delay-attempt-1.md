# mppt_cmp delay, attempt 1: a small mirror and a faster second-stage input (not kept)

One of three recorded attempts at mppt_delay (300 ns at slow, 2 mV overdrive); the cause and
the figures before are in doc/notes/mppt_cmp-delay.md. Scratch decks of the step test, VHOLD
50 mV, schematic:

| change | slow rise / fall | what went wrong |
|---|---|---|
| mirror 0.5/16 um (8 um2), pair 32 um2 | 0.72 / 0.52 us | out1's swing of 0.3 V still sets the rise |
| as above, xn3 0.15/0.5 um | 0.55 / 0.27 us | at fast the mirror's diode sits at 0.21 V and the pair's tail at 0.25 V: the pair is in triode, the first stage's gain falls to about 3, and CMP stays high |

The fast variants all need the mirror below 15 um2, which puts the offset
spread above 1 mV, and a clamp of out1 on both sides whose current at balance
tracks the mirror at every corner. Neither was finished.
