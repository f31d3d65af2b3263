# mppt_cmp delay, attempt 3: three stages, the large devices on quiet gates (not kept)

One of three recorded attempts at mppt_delay (300 ns at slow, 2 mV overdrive); the cause and
the figures before are in doc/notes/mppt_cmp-delay.md.

**Idea.** The first two attempts lost time on nodes that carry both the
signal and the gate capacitance of the devices that set the offset (the
mirror's diode node) or that swing far from the next stage's trip (out1).
Attempt 3 keeps every device that sets the offset either on a quiet gate or
weighted down by a gain ahead of it:

- first stage: the same PMOS pair, tail 10 x IBM; NMOS loads of 5 fingers of
  1/60 um (300 um2 each, for the offset) whose gates sit on nb, a replica
  diode (one 1/60 um finger at 1 x IBM), so no signal moves their gates. The
  rest of each side's current, about 6 nA, goes into a small diode
  (0.15/10 um) and is met by an NMOS follower from VDD (0.15/10 um) whose
  gate comes from a stacked replica (1/8 um PMOS from IBM into follower and
  diode copies). Diode and follower together hold each output within about
  +-60 mV with 10 mV at the input (log-compressed, no side runs out of
  current) and give a gain of about 6.5 at slow at balance;
- second stage: an NMOS pair 3/1.1 um (about 45 times the diodes' current
  density, so its tail node sits about nUT ln 45 above VSS) on a 2 x IBM
  tail from nb, PMOS mirror 1/4 um into out2;
- third stage: a 0.25/1 um PMOS from out2 against 1 x IBM from nb, in place
  of the current-limited inverter; its output drives the latch (0.05 x IBM
  into out2) and the NOR as before. oa, ob, the followers' gate and the third
  stage's output are held low while off by 0.15/4 um NMOS.

**Figures** (signoff sim signoff/reuboost.toml mppt_offset --corner tt, slow,
fast, one at a time; signoff sim signoff/reuboost.toml mppt_sigma --corner tt
--samples 30 -j 2; schematic). Variant A is the circuit described above; variant B has
the stage-2 pair at 3/0.55 um on a 4 x IBM tail and the third stage's PMOS at
0.25/2 um.

| figure | before, tt / slow / fast | A, tt / slow / fast | B, tt / slow / fast |
|---|---|---|---|
| delay_ns (300 at slow) | 3447 / 3603 / 2938 | 654 / **519** / 2328 | 459 / **421** / 1667 |
| rise / fall at 50 mV, slow | 1818 / 2760 | 519 / 339 | 421 / 275 |
| voff_mv (2) | 0.463 / 0.563 / 1.029 | 0.516 / 0.301 / 1.659 | 0.364 / 0.283 / 0.983 |
| voff_hi_mv | 0.476 / 0.565 / 0.991 | 0.514 / 0.302 / 1.651 | 0.365 / 0.288 / 0.985 |
| ieq_na (640) | 155 / 119 / 182 | 369 / 329 / 396 | 408 / 356 / 440 |
| eq_rail_pct (10) | 8e-6 / 8e-8 / 5e-4 | 8e-6 / 8e-8 / 5e-4 | 8e-6 / 8e-8 / 5e-4 |
| icmp_na | 140 / 123 / 169 | 393 / 348 / 426 | 413 / 354 / 464 |
| ioff_na | 0.28 / 0.005 / 7.9 | 1.6 / 0.04 / 27.8 | 1.7 / 0.04 / 28.9 |
| mppt_sigma, tt (1 mV) | 0.797 | 0.935 | **1.034** |

**Why it is still slow.** At slow the first stage crosses about 120 ns
after the step: its outputs carry about 35 fF (the second stage's gates, the
diode, the follower, the drains of pair and loads) against the conductance of
about 12 nA. out2 still swings from a rail to the third stage's trip, 0.4 to
0.5 V on about 10 fF, driven by the second stage's tail times tanh of the
13 mV it sees (about 11 nA): another 300 to 400 ns. More tail current in the
second stage needs a wider pair, whose gates load the first stage (a 6/1.1 um
pair on 4 x IBM: 567 ns in the step deck) or, at shorter length, whose
mismatch lifts the sigma above 1 mV (variant B). At fast the loads and the
pair share the 0.28 V below the tail (VIN 50 mV): the loads run at about
3 UT of drain voltage, their drain capacitance grows, and the first stage
alone takes about 0.5 us. The off current at fast rises to 28 nA (followers
from VDD and the stage-2 pair leaking), which would cost about 20 nA in the
idle split; the whole-circuit idle run was not made, since mppt_delay is not
met.

**Also measured and dropped** (scratch step and ramp decks, schematic):
- loads on nb with diodes alone: the side losing current starves when the
  diode carries less than about 0.2 of the pair current at 10 mV, so the gain
  stays below 5; at slow the starved output fell to 0.07 V and recovered over
  microseconds;
- an NMOS common-source second stage without a tail: the first stage's 65 mV
  log swing raised its current twelvefold (icmp 1380 nA at slow) and left CMP
  at 0.40 V with both inputs at 0 (eq_rail_pct 100 %);
- rhigh of 1.5 Mohm between out2 and the mirror's diode to bound out2's swing:
  the gain gm R / 2 is only about 0.4, and the several Mohm needed cost about
  0.1 fF per um of rhigh, too slow when distributed;
- replica and loads of different finger widths (1 and 3 um) put the loads at
  3.9 in place of 3 x IBM at slow; unit fingers fixed it;
- xp1 1 % wider (the present trim) gave 2.65 mV at fast in this circuit;
  dropped in variant A.

**Outcome.** Best delay 421 ns at slow (variant B) with sigma 1.03 mV, or
519 ns (variant A) with every other mppt row met; neither meets 300 ns, both
cost 2.3 to 2.5 times the comparator's current, so ip/mppt_cmp.spice stays as
it was. What is left: out2 needs a bound on its swing near the third stage's
trip that carries no current at balance, and the first stage's outputs need
less capacitance than a second-stage pair sized for the offset brings.
