# meas: zcs_delay missed cycles in which P2 closed early

zcs_delay searched for the P2 turn-on only after the N gate had fallen through
vdd/2. In a cycle with N-P overlap, where P2 closes while the N gate is still
above that level, the P2 turn-on came first, so the cycle was not counted as
fired and its delay was never measured. Only the overlap figure showed it.

Cause: a fired cycle was defined from the N turn-off onwards.

Fix: the P2 turn-on is searched over the whole period, from the N turn-on
ahead of the turn-off to the next N turn-on. The overlap tests now also check
the cycle count.
