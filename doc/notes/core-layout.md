# core: what the drawn core needs from the schematics

`layout/core.py` draws psw, hdiv, iref and zcs from the devices in their
`ip/*.spice` files, each a cell of its own placed in the cell `core`.
The kit's `cparasitic` wire loads in those files are not drawn: they are ideal
elements, and LVS refuses a schematic that holds one (signoff run
signoff/core.toml of this revision). LVS matches once these lines are left
out (a copy of each file without them, same layout):

| file | lines to drop | match |
|---|---|---|
| ip/psw.spice | XCMID, XCGP1, XCGP2 | 23 devices, 8 ports |
| ip/hdiv.spice | xwbot, xwtop, xwvh | 50 devices, 4 ports |
| ip/iref.spice | xwx, xwpa, xwsp | 28 devices, 6 ports |
| ip/core.spice | XCVH | 205 devices, 13 ports |

ip/zcs.spice of this revision has none and matches as it is (104 devices, 11
ports). The zcs of the comparator redesign needs the same (XWNB, XWEN, XWENB):
drawn by this script from that schematic, it passes DRC and, without those
three lines, matches with 157 devices and 11 ports (core: 258 devices).

Sizes as drawn, merged in LVS: P1 is 10 units of 60 um (6 fingers of 10 um,
L 0.2 um), P2 10 units of 40 um (4 fingers, L 0.3 um), interleaved P1 P2 P1
... with MID on each unit's outer fingers; zcs's input pair and sinks are
halves, A B B A, with a dummy of the same half size at each end, its terminals
on the rail. Every width in the schematics is drawn as written.

The output switch's LX and VOUT run on bands across the fingers, stacked from
M2 to TopMetal1, and leave on TopMetal1 4 um wide; the other nets on 0.3 um M3
stubs, M4 tracks and M5 trunks. The sign-off extraction is capacitance only,
so the on-resistance of this wiring is in no signed-off figure. With psw
extracted with resistance as well (a configuration of this layout with
parasitics "rc" on psw, bench psw_leak), P1 and P2 in series measure
20.54 ohm at tt against 18.26 ohm on the schematic (`signoff sim
signoff/reuboost.toml psw_leak --corner tt`), budget 25 ohm; the draw at fast
is 127 nA extracted (budget 150). The first band layout, LX and VOUT on M2 and
M3 only, measured 23.04 ohm the same way.
