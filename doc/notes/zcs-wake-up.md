# zcs: arming too late at fast, from the comparator's wake-up

**Seen.** zcs_delay at fast, Voc 0.1 V, with the 7.5 ohm output switch of
the first cut: the comparator armed 20.2 ns after the N turn-off in the
first fired period and 0.5 ns later in each following one, until from the
9th period on the timeout (23.4 ns) came first and P2 opened with 0.66 to
0.71 mA left, 13 unarmed trips in 21 periods. With the 18 ohm switch the
same happened at Voc 0.06 V: arming at 17.1 to 21.6 ns against the same
timeout, from the 10th period on (scratch runs of the zcs_delay board,
schematic).

**Cause.** Neither the bias nor G drifted: NB stayed at 0.331-0.333 V and G
at 1.264 V at every N turn-off. The pulses shrank, because FIRE is high in
every period of the bench and Vin sags (peak current 2.38 to 2.10 mA), and
the arming time grew with them. It was long because of the wake-up: the
sinks are gated at their drains, which sit at 0 while the comparator sleeps,
and when EN rises each drain takes its charge from the node above. G has its
diode and is back within a nanosecond; OUTA (about 40 fF) shares its charge
with six times as much and fell from 1.21 to 0.17 V in 0.3 ns, while LX was
still below VOUT. With 15 to 18 mV of sense signal at fast it then took some
10 ns to climb back through R1's level, and the two loaded stages after it
another 5 ns, so the comparator first reported LX above VOUT near the end of
a small pulse's transfer.

**Fix.** Until LX has risen above about VDD/2 (a NAND of LX and EN), an
NMOS ties OUTA to G and a PMOS holds X2 at VOUT, and X3 is held low. The
drains' charge then comes from G's diode, and on release OUTA starts at the
input stage's balance point and X2 and X3 on the below side, so a wake-up
cannot read as LX above VOUT. Arming at fast, Voc 0.06 V now comes 12 ns
after the N turn-off in every period, 12 ns ahead of the timeout. zcs_delay
gives no unarmed trip at any corner at Voc 0.06, 0.1 and 0.2 V (signoff sim,
schematic, 21 fired periods each).

The tie is an NMOS, off while idle. A PMOS with its gate at VDD (tried
first) conducts once B lifts OUTA above VOUT during the slow corner's
overshoot (LX at VOUT + 0.55 V until P closes): it pumped G up to 1.15 V,
and G, a 0.5 pF node, took 40 ns to come down, so the switch opened 20 ns
into the transfer with 3.6 mA left (slow, Voc 0.2 V). An NMOS left weakly on
between G and OUTA while idle (two nodes held by nA) made ngspice stop on a
timestep too small at CLK edges, so it is gated by EN and the LX detector.
