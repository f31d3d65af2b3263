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
ports). The zcs of the comparator redesign (XWNB, XWEN, XWENB) needs the same.

Sizes as drawn, merged in LVS: P1 is 10 units of 60 um (6 fingers of 10 um,
L 0.2 um), P2 10 units of 40 um (4 fingers, L 0.3 um), interleaved P1 P2 P1
... with MID on each unit's outer fingers; zcs's input pair and sinks are
halves, A B B A, with a dummy of the same half size at each end, its terminals
on the rail. Every width in the schematics is drawn as written.

The output switch's LX and VOUT run on M2 and M3 bands across the fingers and
leave on TopMetal1 4 um wide; the other nets on 0.3 um M3 stubs, M4 tracks and
M5 trunks. The extraction is capacitance only, so the on-resistance of this
wiring is not in any sign-off figure.
