# zcs: bias node kicked by the gated sinks

**Seen.** In the first power-stage run of the mirror bias, the comparator's
sinks carried 14 uA at fast instead of 7.5 uA, and the pulse took 5.8 pJ.
NB rose from 0.345 V to 0.430 V each time EN rose, and fell back when it fell
(scratch run of the stage at fast, Voc 0.2 V, schematic). At slow the sinks
carried 18 uA for another reason: a 0.15 um wide diode, whose narrow-width
shift of Vt set 13 / 8 / 5 uA at slow / tt / fast against an ideal 100 nA.

**Cause.** The sinks (192 um2 of gate) are gated at their drains. Off, each
sits in triode with its drain at 0; when EN rises its drain goes to G and the
channel gives up a third of its charge, and the triode Cgd couples the
drain's rise: about 0.2 pC onto 2.2 pF of NB. IBZ's 100 nA diode takes
about 1 us to pull it back, so the whole pulse ran at the kicked current.

**Fix.** Two 4/8 um NMOS gates on NB with source and drain on ENB take the
opposite charge at each edge of EN (NB moves 8 mV at fast and 4-9 mV at
slow, schematic). The diode is 0.5/34 um. NB settles within about 10 us of
MEN rising, inside the 128 us pause; the power-stage benches therefore
raise FIRE at 12 us (benches/stage.inc).
