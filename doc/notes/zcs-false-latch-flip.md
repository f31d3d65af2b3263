# zcs: PON latch reset by the solver, not by a trip

**Seen.** zcs_delay at tt, Voc 0.1 V (signoff sim, schematic, 10 ns
breakpoints of benches/steps.inc): 4 of 21 fired periods opened the output
switch 4.1 to 4.8 ns ahead of the zero crossing, with 0.20 to 0.23 mA left,
always 35 to 36 ns after the N turn-off. The other periods opened 0.1 ns
either side of it. A rerun with every comparator and latch node saved
showed the PON latch going from set to reset in one accepted time step of
1.24 ns, with TRIPB, CRB and RST_N at their idle levels at both ends of the
step and the comparator's last stage still 0.5 V from its threshold. Only
afterwards did LX jump by 45 mV as P2 opened with current left, and the
comparator returned towards its above state.

**Cause.** Numerical. Over a step of a nanosecond the latch's 2 fF nodes
hardly load the Newton iteration, so the predicted point can converge to
the latch's other stable state, and the truncation-error test accepted the
step. Node and current tolerances are no remedy: with abstol back at
10 pA (from 100 pA) the same run flipped the latch in 3 periods, 7.5 ns
ahead of the zero crossing.

**Fix.** benches/make_steps.py writes breakpoints every 1 ns over the
first 160 ns after each CLK fall into benches/steps.inc, the step file of
the zcs boards only (benches/stage.inc and zcs_power.sp); the transfer
lasts at most about 120 ns (slow, Voc 0.2 V). The same tt run then opened
0.06 to 0.39 ns after the zero crossing in every period, at about twice the
time points. The whole-circuit decks keep 10 ns breakpoints
(benches/steps_run.inc), so the same false reset can still occur there.
