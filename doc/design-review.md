# reuboost design review record

Two reviews of the plan were held by reading, before design work. The first
found R1 to R7, the second found S1 to S3. A third review, of the first whole
circuit, read its netlists, benches and CI figures and found F1 to F8; the first runs on the drawn core found D1 to D3. Each
fault is listed below with the fix taken into the design and the run or test
that shows it. The state is the one of the runs named in each row, most of them the CI
rehearsal whose values make the README's table of results: `bash .ci/run` on a clean clone of 1326ffb, whose circuits, layout and benches are this revision's (the pending list and the records of mppt_delay's attempts changed after it). Figures of the whole-circuit benches (harvest, idle, low_voc) and of zcs_delay are from the drawn core, extracted, with the other blocks' schematics; all others are from the schematics, which hold no wire loads.

The table uses these states: met (the run shows the fault fixed), unmet (the
run shows it is not, with the figure) and pending (the part or the run does not
exist yet). Rows marked pending or unmet stand in `signoff/pending`.

| case | failing case in the plan | severity | fix | run or test | state |
|---|---|---|---|---|---|
| R1 | zcs trips at the start of every off phase, while LX is still near 0 | high | the trip is armed only after LX has been seen above VOUT while PON is on; an unarmed cycle is tripped by a timeout of 20 to 80 ns | `zcs_delay` from N on at every corner, Voc 0.06, 0.1 and 0.2 V (row `zcs_unarmed`); efficiency rows | met: no unarmed trip at any corner |
| R2 | N and P conduct together at fast; the MID clamp is closed while LX rises at slow | high | PON is set from NOFF, the N gate sensed below about 0.3 V; the clamp follows NG or the damper, so it opens with the N command | `zcs_delay` (rows `zcs_overlap`, `vh_switching`) | met: no overlap, midpoint within 3.7 % |
| R3 | tracking misses 10 % at Voc 0.1 V | high | divider ratio 0.467; comparator offset +1.1 mV at tt | `mppt_offset` (rows `mppt_voff`, `mppt_delay`), `mppt_sigma` (row `mppt_sigma`); tracking row | tracking met (at most 2.8 % on the drawn core, CI rehearsal of 1326ffb); comparator delay unmet: 3.6 us at slow with the bias from iref (same run; three attempts, `doc/notes/mppt_cmp-delay.md`) |
| R4 | the harvest window's energy guard rejects normal runs | medium | the window starts and ends on the CLK fall after a skipped period, at least 100 periods; only a drift of the 10-period mean of Vin over 2 % of Voc fails the run | `tests/test_harvest.py` (one skip apart gives the exact efficiency, a drift fails, a truncated file fails) | met |
| R5 | between Voc 6 and 50 mV every pulse drains VOUT | high | low-Voc guard in period 63: VHOLD against VLOW (about 25 mV of VDD); below it the run is skipped and the comparator is off | `low_voc` at Voc 20 and 40 mV (row `low_voc_drain`); idle row | no pulse fires below the guard at any corner; the drain is unmet at fast (1.12 uA, output-switch leakage) |
| R6 | idle current over 1 uA with the clock running | high | 6-bit full-rate prescaler with the upper count clock-gated; comparator off after a failed guard; P switch length from a leakage run | `idle` at fast (idle row) | unmet on the drawn core: 1.063 uA at fast with the sequencer's cells, 0.521 uA of them, counted (CI rehearsal of 1326ffb); 0.811 uA with the core's schematics in the same deck (scratch run): the divider's drawn plates (D3) |
| R7 | whole-circuit runs too long for CI | medium | the sequencer runs in Icarus through d_cosim behind the kit's buffers; its cells' charge per period comes from a run of the cell netlist alone, started mid-frame, in the same bench (`doc/notes/seq-energy-run.md`) | `.ci/run` prints each run's wall time | partly met: runs fit in CI; the cells' energy comes from their own run in each bench (F6) |
| S1 | a pulse too small to arm the comparator leaves the output switch on until CLK rises | high | the timeout trip: an unarmed PON is reset 20 to 80 ns after it rose, and the damper then turns on | `zcs_delay` at Voc 0.06 V (row `zcs_unarmed`); `low_voc` at 60 and 90 mV (row `low_voc_net`) | no unarmed trip at 60 mV; net power at 60 mV met at tt (3.01 uW), unmet at slow (-1.81 uW) and fast (-1.85 uW) on the drawn core (CI rehearsal of 1326ffb, see F5, D1 and D3) |
| S2 | the mismatch bench counts on-time charge as forward charge | high | forward charge is integrated only from each N turn-off to the next zero crossing; reverse charge over the whole record; the 5 % limit unchanged | `tests/test_zcs_mc.py` (the late-opening case gives `zcs_ok = 0`) | met |
| S3 | the MPPT comparator's random offset has no limit or mismatch run | high | input pair of 32 um2 at W/L 2 and mirror of 60 um2 per device, biased from iref | `mppt_sigma` (the offset pass of `mppt_offset` alone) with 30 fixed-seed samples at the 50 mV input level (row `mppt_sigma`, sigma at most 1 mV) | met: 0.797 mV over 30 samples at tt (CI rehearsal of 1326ffb) |
| F1 | the output switch's P2, body on its source, leaks the idle budget into MID at fast | high | P2 400/0.3 um, P1 600/0.2 um, lengths from an operating-point bench of the off switch at fast; every PMOS off in idle 0.2 to 0.3 um long, NMOS off in idle at 0.13 um, where this kit's NMOS leak least (`doc/notes/psw-idle-leakage.md`) | `psw_leak` at fast (row `psw_leak`, 150 nA) and tt (row `psw_ron`, 25 ohm); `idle` | met for the switch: 128.6 nA at fast, 18.3 ohm at tt (`signoff sim psw_leak`); idle_current itself is in F6 and F8 |
| F2 | every bias is a resistor from VDD, so it falls to a third at slow and doubles at fast | high | `iref`: a VGS/R core and a PTAT core in one reference, with a start-up kick from MEN, gated by MEN; IBZ to zcs, IBM to mppt_cmp, IBL to the guard threshold (`doc/notes/iref-startup.md`) | `iref_start` at every corner and at the crossings (row `iref_start`, 20 us) | met: start 3.5 / 3.6 / 4.4 us at tt / slow / fast, at most 5.7 us at the crossings (`doc/crossings.md`); IBZ 104 / 100 / 101 nA |
| F1 (zcs) | zcs's own off devices leak the idle budget at fast | high | every device of zcs that is off in idle is stacked or narrow, its PMOS 0.3 to 0.5 um long, its NMOS 0.13 um (this kit's NMOS leak more when longer); CLK reaches the PON latch only while PON is set (`doc/notes/zcs-off-leakage.md`) | `zcs_power` at fast (row `zcs_off`, 20 nA) | met: 18.5 nA at fast (`signoff sim zcs_power`) |
| F2 (zcs) | the comparator's resistor bias falls to a third at slow | high | zcs biased from iref's IBZ into a long diode, its sinks gated at their drains; loaded gain stages referenced to replicas of the input diode (`doc/notes/zcs-comparator-lag.md`) | `zcs_delay` at slow; `zcs_power` (row `zcs_energy`) | met on the schematics: zero crossing to P2 off 3.79 / 4.45 ns at slow, Voc 0.2 / 0.1 V (zcs_delay_sch, CI rehearsal of 1326ffb); 16.1 / 19.3 ns on the drawn core (zcs_delay, same run, D1); 2.29 / 2.85 / 3.35 pJ a pulse at slow / tt / fast (`signoff sim zcs_power`) |
| F3 | zcs opens late at slow, and the late mean fails the mismatch row | high | early trip by rhigh in the comparator's B input, 4/3.4 um, about 12 / 8.5 / 5.5 mV at slow / tt / fast; comparator held at its balance point until LX has risen (`doc/notes/zcs-wake-up.md`); 1 ns steps through the transfer in the zcs benches (`doc/notes/zcs-false-latch-flip.md`) | `zcs_delay` at every corner, Voc 0.06 to 0.2 V (rows `zcs_delay_slow`, `zcs_unarmed`); `zcs_offset` (row `zcs_sigma`); `zcs_mc` (row `zcs_mismatch`) | met on the schematics: zero crossing to P2 off 3.79 / 4.45 ns at slow, Voc 0.2 / 0.1 V (zcs_delay_sch, CI rehearsal of 1326ffb); on the drawn core 16.1 / 19.3 ns at slow, unmet (zcs_delay, same run, D1), and nothing opens ahead of it at tt (0.03 ns at the earliest) or fast (4.59 ns) (`signoff sim zcs_delay` with FIRE 24 us after MEN; with FIRE at 12 us the first fired period ran on a bias still settling at slow and read 7.06 ns, `doc/notes/zcs-delay-bench-bias.md`); at the crossings 1.6 to 11.1 ns (`doc/crossings.md`); at slow with 1.1 V, a case outside the slow row, P2 opened 4.8 to 5.4 ns ahead of the zero crossing at Voc 0.1 and 0.2 V (`signoff sim zcs_delay --corner slow --at vdd=1.1`); sigma of the trip point 0.75 / 0.73 / 0.83 mV at tt / slow / fast (`signoff sim zcs_offset`, 30 samples at each); 30 of 30 mismatch samples good, reverse share 3.68 to 4.50 % (`signoff sim zcs_mc`, slow) |
| F4 | the ring-down after a late opening; a measurement that refused a damped cycle | medium | `meas/zcs_mc.py` ends the forward charge at the opening or the zero crossing, whichever is first, so a current that decays without crossing is a good cycle; the damper kept at 4/0.13 um and rhigh 1/1 um after three strengths at slow and fast (`doc/notes/zcs-damper-strength.md`) | `tests/test_zcs_mc.py` (a decaying current gives `zcs_ok = 1`); `zcs_mc` at slow and fast | met: the kept damper gives the least reverse charge at both corners, 3.96 % at slow and 9.74 % at fast without mismatch |
| F5 | the low-Voc guard threshold scales with VDD, so 60 mV is skipped at 1.3 V | high | VLOW from iref's IBL in rhigh inside foc_sh, about 23 mV at every corner | `iref_start` (VLOW 23.6 / 24.7 / 23.2 mV at tt / slow / fast); `low_voc` at every corner (rows `low_voc_drain`, `low_voc_net`) | VLOW 23.2 mV at fast in foc_sh (`doc/notes/foc_sh-guard-level.md`), so 60 mV fires at every corner; drain unmet on the drawn core at fast (1.057 uA at Voc 20 and 40 mV with the cells' 0.52, D3), met at tt and slow; net power at 60 mV 3.01 / -1.81 / -1.85 uW at tt / slow / fast and at 90 mV 12.5 / 7.86 / 8.83 uW (CI rehearsal of 1326ffb) |
| F6 | the sequencer's own current is in no figure, and its 66 cells leak 0.59 to 0.82 uA at fast | high | 38 cells: a counter of six twisted-ring pairs, decoded DIV_EN and GUARD, SAMPLE's flop clocked once per 64 periods, MEN as the guard's register, FIRE's clock gated by MEN (`doc/notes/seq-fewest-cells.md`); the cells' charge per period of each kind, from their own run at the same corner, added to every whole-circuit figure (`doc/notes/seq-energy-run.md`) | `seq_tran` at every corner (rows `sequencer_cells`, `sequencer_idle`); `harvest`, `idle`, `low_voc` print `plogic_uw` or `ilogic_ua` | function met at every corner; budget unmet: 0.521 uA at fast (0.45 allowed), 0.061 uA at tt |
| F7 | CI would not land on a 2-core machine | high | whole-circuit decks at a charge tolerance of 1e-15 C (a third fewer time points, the same figures at tt); the harvest window from 180 us or over whole periods when every period fires; the cells' own run in each whole-circuit bench, 41 to 51 s; every bench run's wall time printed by `.ci/run` (`doc/notes/bench-step-control.md`) | `.ci/run` wall times | unmet: the CI rehearsal of 1326ffb took 4259 s on 8 cores and 496 core-minutes (scratch runs shared the machine in its last half hour); harvest 223 core-minutes in 9 runs, low_voc 106, zcs_mc 82 (`doc/notes/drawn-core-wiring.md`, `doc/notes/bench-step-control.md`) |
| F8 | the MPPT comparator's output rests at mid-rail with equal inputs and draws 13 uA through the pause | high | the second stage drives only an inverter whose supply is limited to 0.5 x IBM, and that inverter switches 0.05 x IBM more into the second stage, so the two latch and CMP ends at a rail; no stage draws more than its own bias (`doc/notes/mppt_cmp-latch-after-nor.md`) | `mppt_offset` at every corner (rows `mppt_equal_current`, 640 nA, and `mppt_equal_rail`, 10 %); `idle` | met: 155 / 119 / 182 nA with equal inputs at tt / slow / fast, CMP within 0.0006 % of a rail (CI rehearsal of 1326ffb); the whole circuit draws 1.56 uA through the pause at fast on the drawn core (1.31 uA with the core's schematics in the same deck, scratch run; 14.4 before the fix) |
| D1 | the drawn core's wiring: zcs's inner nets carry 30 to 90 fF where 1 to 2 fF were estimated, and the core's ports ran over the divider's capacitor array | high | blocks placed psw, zcs, iref, hdiv (PON 212 to 125 fF, NG 244 to 157 fF); zcs redrawn in columns (its signal nets 1.40 to 0.53 pF); the core's tracks laid only between their own legs and as low as the cells under them allow (PON 86.8 to 42.1 fF, NG 114.8 to 70.3 fF); three sizings of zcs and wider trip-path gates tried and not kept (`doc/notes/drawn-core-wiring.md`) | zcs_delay on the drawn core at every corner; harvest, low_voc | efficiency met at every corner (77.7 / 77.3 / 76.8 % at 1.1 V, Voc 0.2 V, 60.5 % at slow, 0.8 V; CI rehearsal of 1326ffb); zero crossing to P2 off met at tt and fast (7.7 and 10.3 ns at Voc 0.1 V), unmet at slow (19.3 ns against 15, and 7 of zcs_delay_slow_drawn), three attempts recorded |
| D2 | the finger merge of the extracted core summed each device's fingers into one finger of the whole width, so the kit's model read P1 as one 600 um finger (1.13 against 3.30 mA) | high | `layout/merge_fingers.py` writes the finger count as ng; a finger that already carries ng, m or nf fails the script (`doc/notes/drawn-core-wiring.md`) | `tests/test_layout_netlists.py`; harvest on the drawn core | met: R(P1+P2) on the drawn core as on the schematics; efficiency at Voc 0.2 V, 1.1 V 59.2 % before, 77.7 % after at tt (CI rehearsal of 1326ffb) |
| D3 | the divider's drawn wiring (its flying capacitors' plates, 377 fF on bot and 226 fF on top, and its gates) costs 0.26 uA in idle at fast | high | not fixed: hdiv at CLK/4 while MEN is low tried (1.019 uA, its flops stopped two benches at CLK rises; not kept) | `idle` and `low_voc` at fast on the drawn core; the idle deck with hdiv's extracted capacitances taken out (scratch) | unmet: idle 1.063 uA at fast against 0.811 uA with the core's schematics, low_voc_drain 1.057 uA (CI rehearsal of 1326ffb); without hdiv's capacitances the drawn core's idle window matches the schematics'; the plates' share is 0.064 uA and the boosted gates' 0.033 uA (`doc/notes/drawn-core-wiring.md`) |
