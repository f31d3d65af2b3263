# mppt_cmp: slow bias start-up and slow resistor loads

First cut: tail and second-stage load were rhigh resistors of 10 and 30 Mohm.
The comparator's 2 mV delay was 14 us at tt, and with a 35 Mohm bias resistor the
bias took more than 15 us to come up after MEN at slow.

Cause: a 30 Mohm rhigh carries about 0.4 pF of distributed substrate capacitance,
so its own RC is several us. The bias node had to be pulled down from VDD by the
nA of the bias resistor through the same capacitance.

Fix: one bias branch (PMOS diode and rhigh), PMOS current sources for tail and
second stage, and a 73 fF kick capacitor from the inverted MEN onto the bias node.
The delay at tt fell to 1.5 us (2.7 us after the mirror fix in the note on the
mirror load), and the bias settles within the 10 us before the ramp.

The rhigh bias and its kick were later removed: the comparator now takes its
bias from iref's IBM (design review F2), which iref starts within its own
start-up row.
