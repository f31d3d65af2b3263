# zcs: early-trip offset against reverse charge at slow

The B sink of the comparator was first made 3.5 % and 5 % wider than the A
sink, so that it trips a few mV before the zero crossing and covers its own
delay at slow. zcs_delay at every corner and Voc 0.06, 0.1 and 0.2 V showed
the cost: at tt and fast the switch opened 13 to 21 ns early with up to 1.4 mA
left, which the P1 well diode then carried, the midpoint divider moved by up
to 14 %, and at Voc 0.1 V the openings counted as unarmed trips (over 20 % of
the peak current).

The sinks are now equal. The delay is -0.6 ns at tt, 3.2 ns at fast and
14.3 ns at slow, with no unarmed trip and the midpoint within 3.9 %.

The zcs_mismatch row at slow stays open. Attempts, each zcs_mc at slow
(0.8 V, -40 C), schematic:

| attempt | change | result |
|---|---|---|
| 1 | bias rhigh 12 um, sink ratio 1.035 | rev_pct 4.95 without mismatch |
| 2 | bias rhigh 8 um, sink ratio 1.035 | rev_pct 4.27 without mismatch; 3 of 16 samples over 5 % (13 of 16 pass) |
| 3 | damper of 0.4 kohm, so that LX discharges through it and not through the inductor | ngspice stopped at fast; in other runs the inductor current then decays without crossing zero |
| now | bias rhigh 8 um, equal sinks | rev_pct 5.76 without mismatch |

About half of the reverse charge is the ring-down of the LX capacitance after
the switch opens (about 4 pF from VOUT to below VIN), the rest is the 14 ns
delay at slow, where the comparator's rhigh bias has a fraction of its tt
current.

With the bias from iref the early trip is made by rhigh in the B input
instead of a sink ratio, so that its voltage falls from slow to fast with the
sheet resistance (doc/notes/zcs-comparator-lag.md).
