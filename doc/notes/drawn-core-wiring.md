# Drawn core: the zero-current path against its extracted wiring

**Seen.** With the core drawn (`layout/core.py`) and its capacitance-only
extraction simulated in place of the schematics of psw, hdiv, zcs and iref
(`signoff sim signoff/reuboost.toml zcs_delay --corner tt --at voc=0.2`, the
core listed with its layout), the zero crossing to P2 off took 32.4 ns
(0.47 ns on the schematics with their estimated wire loads, CI rehearsal of
the previous revision) and the midpoint divider strayed 14.9 % from VDD/2
(limit 10 %).

**Read** (the same deck saving every node, 30 to 32 us, extracted against
schematic, scratch runs here):

- zcs's inner nets carry 30 to 90 fF of drawn wiring (X3 41 fF, OUTA 35,
  EN 74, PONQ 78, PONQB 82, ONW 88) where the schematic estimated 1 to 2 fF;
  zcs holds about 1.0 pF of wiring on its signal nets in all.
- The comparator's last stage X3 fell 22 ns after X2 rose: its 2 uA sink
  slewed the 41 fF of X3.
- P turned on 12.5 ns after the CLK fall (4.2 ns on the schematic): each gate
  of the on path (NGB, SPB, PONQ, PONQB, PON, the psw drivers) took 1 to
  2.4 ns into its wiring. LX meanwhile rose to 1.85 V, 0.75 V above VOUT, for
  about 10 ns, and with P1's gate parked at VH, P1 conducted into MID and its
  gate coupled charge into VH: VH rose by 65 mV in each fired period (10 mV
  on the schematic). The comparator's input stage, lifted by that overshoot
  (OUTA at 1.83 V), had not settled by the zero crossing, so the early trip
  that leads the crossing on the schematic was lost.
- The core's ports ran over the divider's capacitor array from psw at the
  left to zcs at the right: PON 212 fF, NG 244 fF.

**Tried** (three changes of zcs's sizes against the drawn wiring):

| change | zcs_delay at tt | vh_err at tt | at slow | kept |
|---|---|---|---|---|
| as drawn | 32.4 ns | 14.9 % | - | - |
| blocks in the order psw, zcs, iref, hdiv (PON 125 fF, NG 157 fF) | 31.9 ns | 13.6 % | - | yes |
| and X3's sink 8 um wide, 7 uA (netlist edit of the extraction) | 14.0 ns | - | - | no |
| and the on path's gates (XSP1, XPQ, XPQB, XPO) twice as wide, redrawn | 14.5 ns | 9.9 % | 29.2 ns, 35.3 % | no |

(`signoff sim signoff/reuboost.toml zcs_delay --corner tt|slow --at voc=0.2`,
the extracted core in the power-stage board; limits 15 ns, 7 ns at slow,
10 %.)

The last two were not kept. With X3's sink four times stronger, its PMOS
(2/0.3 um, gate X2 near 0.55 V during the transfer) no longer lifted X3 at
small pulses: at tt, Voc 0.1 V, COMP never rose, the trip was never armed,
and the timeout opened P2 about 50 ns after the zero crossing with 2 mA
flowing back (power-stage run with the core extracted, 30 to 40 us); the
whole circuit then lost power at tt, Voc 0.1 V (efficiency -24.0 %, and
-31.7 uW at Voc 60 mV; signoff sim harvest low_voc with these sizes). X3's
PMOS four times wider armed every period again and opened P2 17 ns after
the zero crossing at tt, Voc 0.1 V, but it adds about 5 nA of idle leakage
at fast; the wider on path alone already took zcs's off current to 20.24 nA
at fast (row zcs_off, limit 20; `signoff sim zcs_power`, schematic). Sizes
cannot buy back the wiring inside zcs's leakage budget: the wiring itself
must shrink.

Narrower rows in zcs (50 and 30 um in place of 100) and a wider track pitch
(1.0 and 1.2 um in place of 0.6) left its wiring at 1.02 to 1.18 pF: the
wiring is length, not spacing. The block router straps every device, takes
an M3 stub from each strap to the channel above its row, one M4 track a net
in each channel and an M5 trunk between rows, and it places NMOS rows and
PMOS rows apart, so every gate's output crosses the block's height
(245 um).

**Still open.** The drawn core keeps zcs's schematic sizes and, in the
power-stage board, misses zcs_delay and vh_switching. Next: rows that keep each gate's NMOS and PMOS together
(slices of the netlist, each with its own N and P row), the comparator's
nodes short and apart from the logic. A first try of that placement
(scratch copy of layout/core.py: the comparator as one slice, the logic in
slices of 4, 8 or 12 instances, rows 60 um wide; extracted with signoff
extract) took zcs's signal wiring from 1.05 pF to 0.78 to 0.80 pF, X3 from
41 to 17 to 20 fF and X2 from 30 to 17 fF, but left the nets shared by the
comparator and the logic at 50 to 75 fF (EN, PONQ, ONW, BELOW); not
simulated yet. Further: the on path started from the CLK fall rather
than from NG. The power-stage rows (zcs_delay, zcs_mc) are
therefore still signed off on the schematics of psw, hdiv, zcs and iref,
which now hold no wire loads (`signoff/pending`, drawn_core); the
whole-circuit rows (harvest, idle, low_voc) run on the drawn core.

## In the whole circuit

CI rehearsal (`bash .ci/run` on a clean clone) of the revision that brought
the drawn core into the whole-circuit benches, zcs at its schematic sizes:

| figure | tt | slow | fast |
|---|---|---|---|
| efficiency, Voc 0.2 V, 1.1 V | 59.2 % | 55.5 % | 59.4 % |
| efficiency, Voc 0.2 V, corner's VOUT | 59.2 % | 42.5 % | 55.6 % |
| efficiency, Voc 0.1 V, corner's VOUT | 8.5 % | 8.9 % | -38.4 % |
| net power, Voc 60 / 90 mV | -11.7 / -2.05 uW | -4.61 / +0.64 uW | -13.4 / -10.9 uW |
| idle current | - | - | 0.98 uA |

On the schematics with estimated wire loads (previous revision) the same
efficiencies were 80.9 / 80.9 / 79.6 % at 1.1 V and 70.9 / 62.9 / 52.9 % at
Voc 0.1 V. Tracking held (at most 4.2 %). At slow, Voc 0.2 V, 0.8 V the
controller's pins returned charge on average (controller power -0.24 uW,
the output 42.3 uW); efficiency counts VOUT and VDD together, so the split
does not move it, and the path of that charge is not traced yet.

## Netlist size of the extraction

Magic writes each finger of a drawn device as a transistor: 349 in the core
against 233 in its schematics. A harvest run to 170 us at tt, Voc 0.2 V
(one thread, scratch runs here) took 245 s on the schematics, 479 s on
Magic's netlist and 365 s with the parallel fingers merged
(`layout/merge_fingers.py`, every capacitance kept): 52,230 accepted time
points against 42,816 on the schematics, and 1.49 ms against 1.28 ms of
device loading an iteration. The merged netlist is the one signed off
(the key `extracted` of `signoff/reuboost.toml`, which signoff requires to
match the schematic).
