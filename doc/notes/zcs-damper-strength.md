# zcs: a stronger damper raises the reverse charge

**Tried.** The damper of the low-side switch as a 16/0.13 um switch in
series with rhigh 8/2 um (0.52 / 0.36 / 0.24 kohm at slow / tt / fast, a
real length rather than one square), about 0.7 kohm at slow in place of
2.3 kohm of rhigh 1/1 um and a 4/0.13 um switch. The aim was to discharge
LX's 4 pF through the resistor rather than through the inductor after the
output switch opens.

**Seen.** zcs_mc at slow without mismatch (scratch runs, schematic), the
same opening 3.1 ns after the zero crossing with -0.11 mA in both:

| damper | il minimum | back above -0.1 mA | reverse charge a period | rev_pct |
|---|---|---|---|---|
| 4/0.13 + rhigh 1/1 (kept) | -0.31 mA | 25 ns after the opening | 6.7 pC | 3.57 % |
| 16/0.13 + rhigh 8/2 | -0.27 mA | 42 ns after the opening | 10.3 pC | 5.47 % |

**Cause.** Below Z0/2 (1.1 kohm for 20 uH and 4 pF) the tank is overdamped:
LX's charge goes through the resistor, which trims the minimum a little, but
the current left in the inductor at the opening then decays with L/R, about
30 ns, instead of ringing out in half a period. The 16 um gate also draws
about 2 nA of gate current through zcs's DAMP driver at fast, which would
put the zcs_off row (20 nA) over its limit.

**Kept.** The damper stays as it was. A damper weaker than the present one
would shorten the decay further but lets LX ring below VIN longer; it was
not tried.
