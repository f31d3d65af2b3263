# mppt_cmp: hold bench stopped by the latch's flip

**Seen.** With the comparator biased from iref in the hold bench, its output
toggles on every ripple period of VIN through the 8.2 ms hold. At fast the run
stopped on "Timestep too small" at 247 us (node vin), and with abstol at 0.1 pA
at 491 us (signoff sim hold --corner fast, schematic). A scratch copy with
rshunt of 1 Tohm stopped at 272 us. Each stop came as out2 rose through the
current-limited inverter's threshold.

**Cause.** The latch (xph2, xi_p, xi_n at minimum length) closes a loop of
positive feedback over nodes of well under 1 fF, so its regeneration is faster
than the time steps that the 220 nF VIN node and the gear method settle to.

**Fix.** xph2 at 1 um, xi_p at 0.5 um and xi_n at 1 um, which give the loop's
nodes their own device capacitance and cost no delay that matters beside the
first stage's microseconds; the hold deck keeps abstol at 0.1 pA, because the
hold node is moved by pA of gate current. The hold run at fast then completes:
drift 1.79 mV (signoff sim hold --corner fast, schematic).
