# hdiv: boosted gates lost their kick in the first drawn divider

**Seen.** The first layout of hdiv (every row's nets on M4 tracks running to
M5 trunks at the block's right edge, the 8x8 um kick capacitors in the same
row as the 75x75 um ones) gave 256 % VH error at slow and 13.9 % at best
(hdiv_vh on the extracted hdiv, `signoff run signoff/core.toml --only spec`,
limit 10 %; 8.0 % at slow on the schematic, `signoff sim` of the same bench).

**Cause.** Magic found 270 to 297 fF of wiring on each boosted gate node gn1,
gn2, gp1, gp2, against a 96 fF kick capacitor and about 15 fF of gate: their
tracks crossed the 400 um capacitor array to the trunks. The kick then lifts
a gate by about a quarter of VDD instead of nine tenths, and at slow, 0.8 V,
the switches at VH stay off.

**Fix.** Each kick capacitor sits in the row of the switch it lifts, beside it,
so its gate node stays in one channel (13 to 17 fF extracted). The flying and
reservoir capacitors form an array of their own beside the switches, joined
only by top, bot, VH and VSS. Every trunk stands near the middle of its net's
stubs rather than at the block's edge, and the switch rows are 100 um wide,
one row a kind: the logic nets carry 10 to 29 fF each.
Extracted now: 5.76 / 8.62 / 5.09 % at tt / slow / fast (limit 10 %), and the
divider draws 0.280 uW at tt from VDD (budget 0.3; 0.097 uW on the schematic,
`signoff sim signoff/reuboost.toml hdiv_vh --corner tt`).
