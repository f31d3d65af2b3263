# zcs: damper strength against the reverse charge

**Tried.** The damper of the low-side switch (LX to VIN while DAMP) in
three strengths, on zcs_mc without mismatch at slow and fast (signoff sim
`--samples 0`, schematic, the rest of the circuit as committed):

- kept: a 4/0.13 um switch and rhigh 1/1 um, about 2.6 / 1.3 kohm at slow /
  fast against Z0 = 2.2 kohm for 20 uH and about 4 pF on LX;
- weaker: the same switch and rhigh 1/2 um, about 4.5 / 2.3 kohm;
- stronger: a 16/0.13 um switch and rhigh 8/2 um, about 0.7 / 0.3 kohm.

**Seen.** Means over the 20 measured periods: the opening after the zero
crossing, il at the opening and at its minimum, the time from the opening
until il is back above -0.1 mA, the reverse charge a period and the
run's reverse share.

| corner | damper | opening | il at opening | il minimum | back above -0.1 mA | reverse a period | rev_pct |
|---|---|---|---|---|---|---|---|
| slow | kept | 4.5 ns | -0.16 mA | -0.34 mA | 24 ns | 7.4 pC | 3.96 % |
| slow | weaker | 4.5 ns | -0.16 mA | -0.35 mA | 23 ns | 8.7 pC | 4.65 % |
| slow | stronger | 4.5 ns | -0.16 mA | -0.31 mA | 45 ns | 12.4 pC | 6.66 % |
| fast | kept | 4.9 ns | -0.30 mA | -0.49 mA | 39 ns | 13.7 pC | 9.74 % |
| fast | weaker | 4.9 ns | -0.30 mA | -0.51 mA | 38 ns | 13.7 pC | 9.76 % |
| fast | stronger | 4.9 ns | -0.30 mA | -0.40 mA | 102 ns | 29.8 pC | 21.2 % |

**Cause.** Whatever the damper, the charge on LX's capacitance, C·(VOUT -
VIN), about 3 pC at slow and 5 pC at fast, ends up flowing back through the
inductor. Below Z0/2 the tank is overdamped: the stronger damper keeps LX
from ringing below VIN and trims the minimum, but the current left in the
inductor at the opening then decays with L/R, 30 to 80 ns, and the reverse
charge grows by 70 % at slow and doubles at fast. Above it the tank rings:
the weaker damper lets LX swing further below VIN (-0.39 V against -0.35 V
at slow) and the later lobes add 1.3 pC a period at slow; at fast, where
both are nearer Z0, the two give the same charge. The 16 um switch would
also draw about 2 nA of gate current through zcs's DAMP driver at fast,
against the 20 nA of the zcs_off row.

**Kept.** The damper stays at 4/0.13 um and rhigh 1/1 um, the least reverse
charge at both corners. What sets the reverse charge at fast is the
opening's lag (about 5 ns at 60 mA/us, 0.3 mA left), not the damper; the
mismatch row is judged at slow, where 30 samples give 3.7 to 4.5 % (signoff
sim zcs_mc).