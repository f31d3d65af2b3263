# zcs: early-trip resistor after the output switch's new lengths

**Seen.** With the output switch lengthened for idle leakage (P2 400/0.3 um,
P1 600/0.2 um: 20 ohm at tt, 36 ohm at slow, against 7.5 and about 14 ohm
before), the zero crossing to P2's gate rising took 10.1 ns at slow, Voc
0.2 V, against 3.0 to 4.5 ns before (scratch run of the zcs_delay board,
first fired period, schematic; the row allows 7 ns).

**Cause.** XRE turns the comparator's lead into a voltage: B's 7 uA in
0.93 kohm is 6.5 mV at slow. Across 14 ohm that was 0.46 mA of inductor
current, 13 ns of the fall at 35 mA/us; across 36 ohm it is 0.18 mA, 5 ns.
The delay it has to cover did not shrink with it: 3.8 ns of it is the
output switch's driver from PON to P2's gate at slow, 1.5 ns the latch and
gates from BELOW to PON.

**Fix.** XRE was lengthened to 4/3.6 um (1.86 / 1.29 / 0.85 kohm at slow /
tt / fast, a lead of 13 / 9 / 6 mV). The sheet and tempco of rhigh still
give the largest lead at slow. zcs_delay then read 5.2 to 6.0 ns at slow
and 4.5 to 4.7 ns at fast at Voc 0.1 and 0.2 V (signoff sim, schematic),
but at tt, Voc 0.2 V, every period opened 0.03 to 0.13 ns ahead of the zero
crossing (signoff sim zcs_delay with the 1 ns breakpoints of
doc/notes/zcs-false-latch-flip.md).

**Now.** XRE is 4/3.4 um (about 1.76 / 1.22 / 0.80 kohm, a lead of about
12 / 8.5 / 5.5 mV). A 1 mV shorter lead moves the opening by about 1.1 ns
at tt and 0.75 ns at slow, where the sense slope is steeper: zcs_delay at
tt, Voc 0.2 V, reads 0.44 to 0.53 ns after the zero crossing, and at slow,
Voc 0.1 V, 5.1 to 6.5 ns against the 7 ns of the slow row (signoff sim,
schematic). The fast corner opens later than tt (about 4.5 ns) although
its lead is smallest. The loaded stages' rhigh loads are lowest there, which
would lower the comparator's gain and slow its response to a ramp; this was
not checked apart.
