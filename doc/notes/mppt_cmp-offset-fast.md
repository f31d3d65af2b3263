# mppt_cmp: offset 1.9 mV higher at fast than at tt

**Seen.** With the latched output stage the offset on the rising ramp was about
1.9 mV higher at fast than at tt: 0.68 mV at tt and 2.60 mV at fast with a
symmetric pair (scratch ramp of 0.2 mV/us, schematic), against the 2 mV limit
at every corner.

**Cause.** At fast the first stage's gain is lowest (85 C, the pair and mirror
closest to triode), so two things at out1 count most there at the input: the
second stage's trip point above the mirror's diode voltage (xn3 at W/L 0.06),
and the latch's step of load current, which moves the rising trip by the
hysteresis.

**Fix.** xn3 at 0.9/10 um (W/L 0.09), so that it trips with out1 near the
diode at fast, the latch's step cut from 0.15 to 0.05 x IBM, and the VIN device
1 % wider. Offset 0.46 mV at tt, 0.56 mV at slow and 1.03 mV at fast (signoff
sim mppt_offset --corner tt,slow,fast, schematic).
