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

## The output switch read a third of its width: finger count lost in the merge

**Seen.** With the extracted core in the power-stage board, R(P1+P2) read
about 45 ohm at tt and 165 ohm at slow, against 18.5 ohm on the schematic.

**Cause.** `layout/merge_fingers.py` summed the widths of parallel fingers
but wrote the merged device without `ng`, and the kit's model then takes it
as one finger of the summed width: P1 (60 fingers of 10 um, 0.2 um) as one
of 600 um conducted 1.13 mA in place of 3.30 mA at 20 mV and VGS -1.1 V
(operating point at tt, the same device written with ng = 60 and with
m = 60 of one finger both gave 3.30 mA). P2 (40 fingers), hdiv's switches
(3) and zcs's input pair (2) were weakened the same way. Every whole-circuit
figure of the CI rehearsal of 378e01d on the drawn core carries this error.

**Fix.** The merged device carries its finger count as `ng`; a finger that
already carries ng, m or nf fails the script (`tests/test_layout_netlists.py`).

## zcs redrawn in columns

zcs is now placed by its own plan in `layout/core.py` (`ZCS_PLAN`): the
capacitors at the bottom, the bias row, the input sinks A B B A with
dummies, the comparator's stages side by side, each a column over its long
sinks, resistors, enable switches and PMOS, and four logic slices in which
each gate is a column with its NMOS row under its PMOS row, in the order of
the trip path from the side of psw. Each row's channel lies over its own
devices, nets that do not overlap share a Metal4 track, and sources on a
row's rail go straight down to its tap strip. zcs is 66.5 x 156 um (103 x
245 before); psw, hdiv and iref are unchanged.

Wiring on zcs's nets (sum of every capacitance on each net, `signoff extract
signoff/core.toml core`): 1.717 pF on its 89 inner nets before, 0.640 pF
after; on the 40 signal nets 1.397 to 0.534 pF. X3 40.7 to 8.1 fF, X2 30.4
to 7.9, OUTA 34.6 to 16.7, BELOW 34.6 to 7.2, TRIPB 35.0 to 7.5, ONW 88.3 to
27.5, PONQB 82.2 to 41.4, PONQ 77.7 to 38.9, EN 73.9 to 48.0; at the core's
ports PON 124.5 to 86.8 fF and NG 156.6 to 114.8 fF. `signoff run
signoff/core.toml`: DRC clean and LVS matched in every cell.

Zero crossing to P2 off and VH in the power-stage board with the core
extracted (`signoff sim zcs_delay --corner tt,slow,fast`, the bench of
`signoff/reuboost.toml` that now takes the drawn core; its deck run from a
scratch configuration of the same deck and cells), Voc 0.06 / 0.1 / 0.2 V:

| corner | delay | VH error |
|---|---|---|
| tt | 10.2 / 8.1 / 7.3 ns | 1.9 / 2.8 / 4.4 % |
| slow | 31.5 / 22.1 / 17.0 ns | 1.9 / 3.2 / 7.6 % |
| fast | 24.5 / 10.6 / 10.2 ns | 3.3 / 2.3 / 4.3 % |

vh_switching (10 %) and zcs_delay (15 ns) at tt and fast are met on the
drawn core; at slow zcs_delay is missed (22.1 ns at Voc 0.1 V) and so is
the 7 ns of zcs_delay_slow (`signoff/pending`). Before the two changes the
same bench read 31.9 / 262.7 / 34.6 ns at tt / slow / fast (Voc 0.2, 0.1,
0.1 V) with VH 13.6 / 50.9 / 9.3 %. Read from the waveforms at slow (Voc
0.2 V, before the finger fix): the comparator trips BELOW 7.7 ns after the
zero crossing, BELOW to PON takes 4.4 ns and PON to P2's gate 5.2 ns inside
psw; on the way in, P turns on 25.7 ns after NG falls (PONQB falls 5.8 ns
after PONQ, 41 fF; PON rises 4.8 ns after PONQB, 87 fF, mostly the core's
wiring across psw), and LX meanwhile sits 0.6 V above VOUT. Wider gates on
the trip path (XI1, XPQB, XPO, XTR2 twice as wide, redrawn) bought 2 ns at
slow and took zcs's off current to 20.11 nA at fast (limit 20; `signoff sim
zcs_power --corner fast`, schematic): not kept. The rows that design review
F3 sets on the schematic (zcs_delay_slow) run on the core's schematics in
`benches/zcs_delay_sch.sp`, the same board and run.

## The core's tracks laid low, between their own legs

**Seen.** With zcs redrawn, PON still carried 86.8 fF of wiring and NG 114.8
fF, 25.7 fF of it between the two: `join` in `layout/core.py` laid every
track of the core above its tallest cell (hdiv's capacitor array, 166 um),
ran each port's track on to a trunk at the left edge, and laid NG's and
PON's tracks side by side on TopMetal1 over the whole width. On the way in
(slow, Voc 0.2 V, drawn core, waveforms of a scratch run of zcs_delay's
deck with zcs's inner nodes saved) P2's gate fell 25.7 ns after N's gate
against 8.6 ns on the schematics, the comparator settled from a kick of LX
0.6 V above VOUT, and it tripped 7.6 ns later than on the schematics.

**Fix.** Each track runs only between its own legs and lies as low as the
cells under it and the tracks already laid allow; a port's leftmost leg runs
on to the cell's top edge and is labelled there. PON 86.8 to 42.1 fF, NG
114.8 to 70.3 fF, DAMP and CLK about 42 fF; core 776 x 200 um (809 x 252
before). `signoff run signoff/core.toml`: DRC clean, LVS matched, SIGNOFF
PASS.

**Result** (`signoff sim zcs_delay --corner slow`, drawn core): zero crossing
to P2 off 28.6 / 19.3 / 16.1 ns at Voc 0.06 / 0.1 / 0.2 V (31.5 / 22.1 /
17.0 before), VH error 1.9 / 3.1 / 7.1 %. zcs_delay (15 ns) is still missed
at slow, Voc 0.1 V. Where the time goes now (Voc 0.2 V, one fired period,
drawn against schematics): the comparator's last stage falls 4.6 ns after
the zero crossing against 2.8 ns before it (OUTA, 16.7 fF of wiring, lags
by 0.15 V 10 ns before the crossing), and the gates from there to P2's gate
take 11.2 ns against 6.4 ns; on the way in PONQ to PONQB takes 5.9 ns
against 1.3 ns (XPQB's stack of four 0.6 um NMOS into 41 fF).
This is the third recorded attempt at the drawn core's delay at slow (zcs in
columns; wider gates on the trip path, not kept; these tracks).

## In the whole circuit, after the two fixes

CI rehearsal of 1326ffb (`bash .ci/run` on a clean clone; core extracted,
the rest schematic), efficiency at Voc 0.2 V:

| corner | 1.1 V | own VOUT (0.8 / 1.1 / 1.3 V) | Voc 0.1 V, own VOUT |
|---|---|---|---|
| tt | 77.7 % | 77.7 % | 64.5 % |
| slow | 77.3 % | 60.5 % | 42.6 % |
| fast | 76.8 % | 76.7 % | 48.5 % |

Before the finger count was kept (CI rehearsal of 378e01d) the same cases
read 59.2 / 55.5 / 59.4 % at 1.1 V and 42.5 % at slow, 0.8 V.

## Idle: the divider's plates switched every period

**Seen.** In the same rehearsal idle_current read 1.063 uA at fast (limit 1
uA; 0.521 uA of it the sequencer's cells) and low_voc_drain 1.057 uA. With
the core's schematics in the same deck (`signoff sim idle --corner fast`
from a scratch configuration) the figure is 0.811 uA.

**Cause.** Not the devices: the core alone at DC (operating point at fast,
85 C, VOUT = VDD = 1.3 V, MEN low and high) draws 150 nA from VOUT and 78 nA
from VDD drawn and on the schematics alike. Four runs of the idle deck with
capacitances taken out of the extracted core's netlist (scratch, fast, mean
current from VOUT and VDD over the running window, 140 to 212 us, before the
cells' own run is added): all of them out -0.047 uA, hdiv's nets out -0.047
uA, CLK's out 0.217 uA, zcs's out 0.219 uA, none out 0.219 uA; on the
schematics -0.033 uA. The 0.26 uA is hdiv's: its flying capacitors' plates
carry 377 fF (bot) and 226 fF (top) of drawn parasitics, mostly the bottom
plates over the substrate, and with its gates' wiring they are switched in
every CLK period, idle or not (but see attempt 1 below: the cost does not
scale with the rate as charge per edge would).

**Not fixed yet** (`signoff/pending`, reuboost:spec:idle_current); one
attempt is recorded below.

### Attempt 1 at the idle row: hdiv at CLK/4 while MEN is low (not kept)

**Tried.** hdiv took MEN as a port; two static toggle flops (clocked
inverters, each flop's clock buffered by two inverters of its own) made
CLK/4, and an AOI22 in place of the clock inverter gave ckb from CLK while
MEN is high and from CLK/4 while it is low. `signoff run signoff/core.toml`:
DRC clean, LVS matched, hdiv_vh_drawn met. hdiv_vh on the schematic (MEN
high to 30 us, low over the idle window, high under the load pulses): load
error 5.35 / 7.85 / 4.74 % and idle error 0.026 / 0.021 / 0.057 % at tt /
slow / fast, hdiv's idle supply power at fast 0.116 uW against 0.133 uW.

**Result** (`signoff sim idle --corner fast`, drawn core): 1.019 uA against
1.063 uA, 45 nA less; the pause (MEN high) rose from 1.56 to 1.82 uA. Not
enough for the row, and not kept: with the flops in it hdiv_vh stopped on a
timestep too small at a CLK rise at tt (169 us) and fast (75 us), and
psw_leak at fast (28 us), each ran through only with rshunt 1e12 or gmin
1e-15 (a first version whose latches took CLK's slow edge directly formed a
three-stage ring through the edge and stopped the same way).

**What the 0.26 uA is not.** The idle deck with capacitances taken out of
the extracted core's netlist (scratch, fast, the running window's mean by
the same script as above): those of hdiv's boosted gate nodes (gn1, gn2,
gp1, gp2) out, 0.033 uA less; those of the flying capacitors' plates (top,
bot) out, 0.064 uA less; all of hdiv's, 0.266 uA less. The rest, by
estimate from the extracted capacitances (not measured one by one): f1, f2,
f1b and f2b, about 25 fF each swung by 1.3 V at 0.5 MHz, about 65 nA; ck,
ckb, n1, n2 and the delay nodes, about 80 nA. So the cost is charge per
edge, and a quarter of the rate should save about 0.18 uA; the first flop
toggles at CLK's rate, and its clock buffers and latches with their own
drawn wiring take back most of it (45 nA net). A divided clock that costs
no new flop at CLK's rate, such as one from the sequencer's prescaler,
which runs in idle anyway, is the next thing to try; it is not built.
