# seq: standard-cell leakage at fast exceeds the idle budget

The idle budget gives the sequencer and its clock 0.2 uA at fast (1.3 V,
85 C). An operating point of the mapped netlist (67 cells, 18 flops) with
the clock stopped draws 0.59 to 0.82 uA at fast, depending on the state,
against 10 nA at tt and 0.2 nA at slow. Clocking adds about 0.13 uA at tt.
The flops carry about two thirds of the cells' leakage in the kit's
Liberty tables, and the design needs at least 13 of them, so no mapping of
this logic onto the kit's cells meets 0.2 uA.

Not fixed here. The architecture now gives the sequencer 0.45 uA at fast, and
the fewest-cells design that followed is in `seq-fewest-cells.md`.
