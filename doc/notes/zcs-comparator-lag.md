# zcs: comparator late by 8 to 35 ns with the iref bias

**Seen.** With its bias taken from iref (a fixed 7-8 uA a branch at every
corner, design review F2) and an input pair of 20 um2 a device for the
offset limit (F3), the comparator alone, on a ramp of 0.57 mV/ns through
VOUT (the slow corner's sense slope), crossed its output 7 to 35 ns after LX
crossed VOUT. Scratch runs of the comparator on an ideal ramp, schematic:

| attempt | after the input stage | slow | tt | fast | why it failed |
|---|---|---|---|---|---|
| 1 | two inverters, as in the first cut | 7.0 ns | 10.1 ns | 16.5 ns | G sits at VOUT less a PMOS VSG, the inverter trips at VDD/2; at fast OUTA has to fall 0.35 V below its balance point |
| 2 | PMOS stage matched to the input diode, then inverters | 34 ns | 28 ns | 27 ns | DC trip within 0.2 mV, but OUTA rises to LX while LX is above VOUT and has to slew 0.45 V back with the few hundred nA that a mV of input gives |
| 3 | self-biased transimpedance stage at OUTA | DC trip jumps back at LX - VOUT over 8 mV | | | the feedback resistor carries OUTA into the next stage once the stage's sink saturates: LX far above VOUT read as below |
| 4 | OUTA and the second stage loaded by rhigh to G | 2-20 mV of DC offset, 12-15 ns | | | a second stage loaded to G feeds back positively through G |
| 5 | loads to one short-channel replica of G | 7.4 ns | 7.2 ns | 9.4 ns | the replica's 2 uA cannot hold it when OUTA's load pushes into it: LX well above VOUT read as below |

**Cause.** The input pair's drain and gate capacitance (about 40 fF at OUTA)
against 143 uS of gm: an output node with high gain spends the ramp at a rail
and recovers slowly, one with low gain passes its error to the next stage.

**Fix.** OUTA is loaded by rhigh to a short-channel replica of G (R1), the
second stage (a 2/0.3 PMOS against a 2 uA sink, the replica's density) by
rhigh to a second replica (R2), and a third such stage swings to the rails.
Every stage's balance point is a replica level, so the DC trip stays within
0.6 mV of zero at every corner and no node waits at a rail. What lag is left
(about 5 ns at slow) is covered by rhigh in the B input (XRE): B's 7 uA in it
make the comparator trip while LX is still above VOUT, and rhigh's sheet
(1700 / 1360 / 1020 ohm at wcs / typ / bcs) and tempco give the lead twice
the voltage at slow as at fast, where the logic and the output switch's
driver (3.4 ns from PON to P2's gate at slow, 0.4 ns at fast) are fast.
