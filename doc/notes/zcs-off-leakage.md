# zcs: off current at fast over its budget

**Seen.** With the comparator off and CLK running at ff, 85 C, 1.3 V, zcs
drew 76 nA from VDD and 27 nA from VOUT (zcs alone, transient, schematic),
against a budget of 20 nA (architecture section 4).

**Cause.** VDD: the logic's off devices, about 5 um of NMOS at 3.7 nA/um and
10 um of 0.13 um PMOS. VOUT: the comparator's drain switches, 4 um each on
the input pair's branches and 1 um on each small stage, off with VDS near
VOUT while the PMOS above them floats their drains up.

**Attempts.**

| attempt | change | VDD | VOUT |
|---|---|---|---|
| 1 | logic PMOS 0.2 um long (a third of the leakage per um) | 39 nA | 27 nA |
| 2 | and narrower NMOS in gates off the trip path; PON driver's PMOS 2 um; input-branch switches 2 um | 36 nA | 15 nA |

Longer NMOS would leak more in this kit (0.2-0.5 um: 5.8-18 nA/um against
3.7 at 0.13 um). Still open: about 50 nA against 20. The next step is to gate
the input pair at its sources by PMOS from VOUT and LX, so that no NMOS
switch sits under a floating drain, and to merge the latch and arming gates.
