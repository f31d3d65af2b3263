# reuboost corner crossings

The specification (section 9, crossings before closing corners) asks for
each block's shortest bench to be run once, outside CI, at the crossings
that its ranges allow. The three corners below are added to the whole
circuit's configuration in `signoff/crossings.toml`, and each run is
`signoff sim signoff/crossings.toml BENCH --corner NAME` on the schematic.
The slow corner of the sign-off (ss, wcs passives, 0.8 V, -40 C) is the
slow-and-cold crossing, and its figures are those of the CI run.

| corner | MOS | resistors and capacitors | VDD | temperature |
|---|---|---|---|---|
| fast_hot_low | ff | bcs | 0.8 V | 85 C |
| ss_bcs | ss | bcs | 0.8 V | -40 C |
| ff_wcs | ff | wcs | 1.3 V | 85 C |

The table gives each block's figures at each crossing. A row limited to one
corner by the configuration (psw_ron at tt) is printed for information.

| block | bench | crossing | figure | state |
|---|---|---|---|---|
| iref | iref_start | fast_hot_low | start 2.8 us, IBZ 97 nA, IBM 26 nA, VLOW 21.4 mV, off 1.7 nA | met (start at most 20 us) |
| iref | iref_start | ss_bcs | start 3.2 us, IBZ 178 nA, IBM 40 nA, VLOW 25.6 mV, off 0.04 nA | met |
| iref | iref_start | ff_wcs | start 5.7 us, IBZ 54 nA, IBM 20 nA, VLOW 23.1 mV, off 2.0 nA | met |
| psw | psw_leak | fast_hot_low | 126 nA off draw, 26.0 ohm | met (at most 150 nA); 26.0 ohm is a 0.8 V figure, as at slow, the row is set at tt |
| psw | psw_leak | ss_bcs | 0.05 nA, 29.9 ohm | met; on-resistance as at slow |
| psw | psw_leak | ff_wcs | 128 nA, 15.3 ohm | met |
| hdiv | hdiv_vh | fast_hot_low | 8.56 % under load, 0.03 % idle | met (10 % and 3 %) |
| hdiv | hdiv_vh | ss_bcs | 9.42 % under load, 0.03 % idle | met, 0.6 points from the limit |
| hdiv | hdiv_vh | ff_wcs | 3.97 % under load, 0.03 % idle | met |
| seq cells | seq_tran | fast_hot_low | no wrong output, 0.327 uA idle | met |
| seq cells | seq_tran | ss_bcs | no wrong output, 0.037 uA idle | met |
| seq cells | seq_tran | ff_wcs | no wrong output, 0.523 uA idle | function met; idle over the 0.45 uA budget as at fast (0.521 uA), listed under sequencer_idle in `signoff/pending` |
| zcs | zcs_delay | fast_hot_low | zero crossing to P2 off 6.36 / 6.59 / 6.73 ns at Voc 0.2 / 0.1 / 0.06 V; no unarmed trip, no overlap; midpoint 6.35 % | met (zcs_delay at most 15 ns, zcs_unarmed 0, zcs_overlap 0, vh_switching 10 %) |
| zcs | zcs_delay | ss_bcs | 1.60 / 2.20 / 3.98 ns; no unarmed trip, no overlap; midpoint 6.16 % | met |
| zcs | zcs_delay | ff_wcs | 11.08 / 10.96 / 10.60 ns; no unarmed trip, no overlap; midpoint 2.23 % | met against zcs_delay's 15 ns; above the 7 ns of zcs_delay_slow, a row set at slow alone, where the mismatch row is judged |

The zcs lines are from `signoff sim signoff/crossings.toml zcs_delay --corner
fast_hot_low,ss_bcs,ff_wcs` with FIRE at 24 us (`benches/zcs_delay.sp`),
schematic, 21 fired periods per case.

| mppt_cmp | mppt_offset | fast_hot_low | offset 0.96 mV, 2 mV delay 2871 ns, 154 nA on, 166 nA with equal inputs, CMP within 0.0012 % of a rail, 5.7 nA off | offset met (2 mV), equal-input rows met; delay unmet as at every corner (`mppt_delay` in `signoff/pending`) |
| mppt_cmp | mppt_offset | ss_bcs | offset 0.47 mV, delay 2282 ns, 219 nA on, 214 nA with equal inputs, 0.005 nA off | offset met; delay unmet as above |
| mppt_cmp | mppt_offset | ff_wcs | offset 2.22 mV at 50 mV and 2.00 mV at Voc/2, delay 3820 ns, 125 nA on, 131 nA with equal inputs, 7.9 nA off | offset unmet (2 mV), listed as `crossing_mppt_voff` in `signoff/pending`; delay unmet as above |
| foc_sh | hold | fast_hot_low | ngspice stopped on a timestep too small at 2.57 ms (trouble at VIN) | not measured, listed as `crossing_hold` in `signoff/pending` |
| foc_sh | hold | ss_bcs | ngspice stopped on a timestep too small at 0.78 ms (trouble at the guard node) | not measured, as above |
| foc_sh | hold | ff_wcs | drift 1.17 mV over 8.2 ms, ratio 0.4655 | met (3 mV) |

The mppt_cmp and foc_sh lines are from `signoff sim signoff/crossings.toml
mppt_offset --corner fast_hot_low,ss_bcs,ff_wcs --samples 0` and the same with
the bench `hold`, schematic, of the revision with the comparator biased from
iref and its railed output. The hold deck runs in one attempt, without the
option retries of `benches/run_deck.py`.

The two hold runs that stopped were run again here from their own run
folders (`signoff sim signoff/crossings.toml hold --corner
fast_hot_low,ss_bcs`, then the decks by hand), each with one change: the
square wave's edges at 10 ns in place of 1 ns, 1 Tohm from every node
(rshunt), or reltol 1e-3 in place of 1e-4. All six runs stopped on a
timestep too small, at other times (0.25 to 3.5 ms) and mostly with the
trouble at VIN; the stops follow the time grid as those of the whole-circuit
decks do (`doc/notes/bench-step-control.md`). The two crossings stay
unmeasured.
