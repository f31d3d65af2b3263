# reuboost

reuboost is a boost controller IP for thermoelectric harvesting on IHP SG13G2
(sg13_lv MOS, cap_cmim, rhigh). It takes a generator of 0.1 to 0.2 V
open-circuit voltage behind 100 ohm, with an off-chip 220 nF input capacitor
and a 20 uH inductor, and charges a storage node VOUT of 0.8 to 1.3 V from
-40 to 85 C, running from VOUT itself and a 0.5 MHz clock. It tracks the
generator's maximum power point by holding the input near Voc/2: every 4096
clock periods switching pauses for 64, the open-circuit voltage is sampled on a
hold capacitor through a divider of ratio 0.467, and a comparator then fires a
1 us pulse of the low-side switch in every period that starts with the input
above the held value.

The output switch is split into two PMOS devices in series. While it is off,
their shared node is held at VOUT/2 by a two-phase switched-capacitor divider,
so each off device sits at VGS = 0 and sees half the reverse bias. A
zero-current comparator, biased only from the low-side switch's turn-off to the
output switch's turn-off, opens the output switch when the inductor current
falls to zero.

```
 Voc - 100 ohm -+- VIN --- 20 uH, 2.09 ohm ---+- LX --[ P1 ]-- MID --[ P2 ]-- VOUT == storage node
                |                            |  lsw: N switch LX-VSS   |  held at VH while off
              220 nF                         |  and damper LX-VIN      |
                |                            |                    hdiv: VH = VDD/2 (2-phase SC)
   foc_sh: rhigh divider (DIV_EN), N sample switch (SAMPLE), 30 pF hold = VHOLD
   mppt_cmp: CMP = (VIN, or VLOW while GUARD) > VHOLD  -->  seq (CLK fall): FIRE DIV_EN SAMPLE GUARD MEN
   lsw: NG = CLK . FIRE . /PON      zcs: PON set once N is off, reset when LX falls below VOUT
   core (drawn, layout/core.py) = psw + hdiv + zcs + iref
```

The top cell `reuboost` has these ports:

| port | direction | function |
|---|---|---|
| VIN | input | generator side of the inductor, after the 220 nF input capacitor |
| LX | inout | switching node, inductor to the N and P switches |
| VOUT | output | storage node, the P switch and its well |
| VDD | supply | controller supply, tied to VOUT on the board |
| VSS | ground | |
| CLK | input | 0.5 MHz clock, 0 to VDD; N is on in its high half when FIRE is set |
| RST_N | input | active-low reset; the frame starts with the pause |

Inside, psw takes DAMP besides the ports of the plan, because the midpoint
clamp must open with the N command and stay open until the output switch has
turned off again (design review R2).

## 1. Results

The core (psw, hdiv, zcs and iref) is drawn by `layout/core.py` and judged by
`signoff/core.toml`: DRC, LVS of each block and of the core, and the midpoint
divider's row on its extracted netlist. The whole-circuit rows (benches
harvest, idle and low_voc: efficiency, tracking, controller power, idle
current, the low-Voc rows and the function rows) and the power-stage bench
zcs_delay run on the drawn core, extracted by Magic (capacitance only) with
the parallel fingers of each device merged into one device of as many
fingers (`layout/merge_fingers.py`), and on the schematics of lsw, foc_sh,
mppt_cmp and the sequencer; the mismatch row (zcs_mc, on the schematic by
the specification), zcs_delay_sch and the block rows run on the schematics,
which hold no wire loads. The sequencer acts in every whole-circuit run, in
Icarus through d_cosim behind the kit's standard-cell buffers, and its
cells' charge enters the whole-circuit figures from their own transistor run
at the same corner in the same bench (`benches/seq_tran.sp`, counted period
by period by `meas/seq_energy.py`).

The table is the output of `doc/results_table.py` for the values of one run:
`bash .ci/run` on a clean clone with `../shared` beside it, 2026-12-23, of
1326ffb (its circuits, layout and benches are this revision's; the
pending list, the records of mppt_delay's attempts and the docs changed
after it), 4259 s on 8 cores, 496 core-minutes of bench runs, with up to
five scratch ngspice runs sharing the machine in its last half hour (`from`
names the netlist each value came from: `core extracted, rest schematic`
for the benches that take the drawn core, `schematic`, or `configured` for
the sequencer's RTL bench). Rows are the specification's (reuboost
specification, section 3) and the project's own.

| row | limit | tt | slow | fast | from | state |
|---|---|---|---|---|---|---|
| efficiency | at least 50 % | 77.72 (vdd=1.1 voc=0.2) | 77.3 (vdd=1.1 voc=0.2) | 76.83 (vdd=1.1 voc=0.2) | core extracted, rest schematic | met |
| tracking | at most 10 % | 1.714 (voc=0.1); 1.91 (voc=0.2) | 1.79 (voc=0.1); 2.812 (voc=0.2) | 0.2679 (voc=0.1); 1.377 (voc=0.2) | core extracted, rest schematic | met |
| zcs_mismatch | at least 0.966 |  | 1 (mean of 30 samples) |  | schematic | met |
| hold_drift | at most 3 mV |  |  | 1.805 | schematic | met |
| idle_current | at most 1 uA |  |  | 1.063 (voc=0) | core extracted, rest schematic | unmet |
| controller_power | at most 8 uW | 2.287 (vdd=1.1 voc=0.2) |  |  | core extracted, rest schematic | met |
| model_agreement | at most 5 pp |  |  |  | - | not measured |
| model_low_voc | at least 45 % |  |  |  | - | not measured |
| function_tt | at least 50 % | 77.72 (vdd=1.1 voc=0.2) |  |  | core extracted, rest schematic | met |
| function_corners | at least 50 % | 77.72 (voc=0.2) | 60.48 (voc=0.2) | 76.73 (voc=0.2) | core extracted, rest schematic | met |
| sequencer_bench | at most 0 | 0 |  |  | configured | met |
| sequencer_reset | at most 0 | 0 |  |  | configured | met |
| sequencer_setup_slack | at least 0 ns |  |  |  | - | not measured |
| sequencer_hold_slack | at least 0 ns |  |  |  | - | not measured |
| sequencer_routing | at most 0 |  |  |  | - | not measured |
| zcs_unarmed | at most 0 | 0 (voc=0.06); 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.06); 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.06); 0 (voc=0.1); 0 (voc=0.2) | core extracted, rest schematic | met |
| zcs_overlap | at most 0 ns | 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.1); 0 (voc=0.2) | core extracted, rest schematic | met |
| zcs_delay | at most 15 ns | 7.744 (voc=0.1); 6.943 (voc=0.2) | 19.27 (voc=0.1); 16.1 (voc=0.2) | 10.29 (voc=0.1); 9.983 (voc=0.2) | core extracted, rest schematic | unmet |
| vh_switching | at most 10 % | 2.555 (voc=0.1); 4.076 (voc=0.2) | 3.14 (voc=0.1); 7.095 (voc=0.2) | 1.964 (voc=0.1); 4.047 (voc=0.2) | core extracted, rest schematic | met |
| low_voc_drain | at most 1 uA | 0.3198 (voc=0.02); 0.3198 (voc=0.04) | 0.2236 (voc=0.02); 0.2236 (voc=0.04) | 1.057 (voc=0.02); 1.057 (voc=0.04) | core extracted, rest schematic | unmet |
| low_voc_net | at least 0 uW | 3.014 (voc=0.06); 12.49 (voc=0.09) | -1.81 (voc=0.06); 7.864 (voc=0.09) | -1.85 (voc=0.06); 8.831 (voc=0.09) | core extracted, rest schematic | unmet |
| mppt_voff | at most 2 mV | 0.4631 | 0.5627 | 1.029 | schematic | met |
| mppt_delay | at most 300 ns |  | 3603 |  | schematic | unmet |
| mppt_equal_current | at most 640 nA | 155.4 | 119.4 | 181.9 | schematic | met |
| mppt_equal_rail | at most 10 % | 7.506e-06 | 8.182e-08 | 0.0005214 | schematic | met |
| hdiv_vh_load | at most 10 % | 5.345 | 7.848 | 4.744 | schematic | met |
| hdiv_vh_idle | at most 3 % | 0.02613 | 0.0216 | 0.03577 | schematic | met |
| mppt_sigma | at most 1 mV | 0.7969 (sigma of 30 samples) |  |  | schematic | met |
| sequencer_cells | at most 0 | 0 | 0 | 0 | schematic | met |
| sequencer_idle | at most 0.45 uA |  |  | 0.5211 | schematic | unmet |
| iref_start | at most 20 us | 3.111 | 4.15 | 4.079 | schematic | met |
| zcs_delay_slow | at most 7 ns |  | 4.449 (voc=0.1); 3.794 (voc=0.2) |  | schematic | met |
| zcs_delay_slow_drawn | at most 7 ns |  | 19.27 (voc=0.1); 16.1 (voc=0.2) |  | core extracted, rest schematic | unmet |
| zcs_sigma | at most 1 mV |  | 0.7337 (sigma of 30 samples) |  | schematic | met |
| zcs_energy | at most 4 pJ | 2.75 | 2.234 | 3.181 | schematic | met |
| zcs_off | at most 20 nA |  |  | 18.45 | schematic | met |
| psw_leak | at most 150 nA |  |  | 128.5 | schematic | met |
| psw_ron | at most 25 ohm | 18.26 |  |  | schematic | met |

Other figures of the same run, on the drawn core: efficiency at Voc 0.1 V is
64.5 % at tt (1.1 V), 42.6 % at slow (0.8 V) and 48.5 % at fast (1.3 V).
Idle at fast draws 1.063 uA, 0.521 uA of it the sequencer's cells; with the
core's schematics in the same deck 0.811 uA (scratch run): the divider's
drawn wiring costs 0.26 uA (`doc/notes/drawn-core-wiring.md`). At slow the drawn core's zero-current
path opens P2 19.3 ns after the zero crossing against 4.4 ns on the
schematics. The crossings of the specification's section 9
(`doc/crossings.md`) were run on the schematics with estimated wire loads
of an earlier revision. What is not met or not built stands in
`signoff/pending` with its reason.

## 2. Use

Two commands do all set-up and work on a fresh machine with the tools below:

| command | does |
|---|---|
| `make harvest` | builds everything and runs the main job: the whole circuit harvesting at the typical corner (Voc 0.2 V, VOUT 1.1 V), printing eff_pct, track_err_pct and pctrl_uw |
| `make test` | builds everything, runs the measurement scripts' tests (pytest) and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`bash .ci/run` installs the Python packages (`requirements.txt`) and calls
`make test`.

The project needs these tools from the machine: the sign-off command `signoff`,
ngspice 45 with its d_cosim and Icarus bridge (`ivlng`), Yosys with read_slang,
Icarus Verilog, Verilator, Python 3 with numpy, pytest and KLayout's module, and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is its
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## 3. Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: lsw, psw, hdiv, zcs, foc_sh, mppt_cmp, and the levels core and reuboost |
| `rtl/` | the sequencer `seq.sv`, its synthesis script and netlist writer (with estimated wire loads), its d_cosim wrapper |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `benches/` | ngspice decks, the board around the circuit (`whole.inc`, `stage.inc`), the generated step-control sources, `run_deck.py`, which reruns a deck with other ngspice options when ngspice stops and runs the sequencer's cells after a whole-circuit deck, and `seq_preset.py`, which writes the flop states that start them mid-frame |
| `meas/` | measurement scripts (Python, numpy) run after the decks |
| `tests/` | pytest tests of the measurement scripts, of the finger merge and of the probe names into an extracted cell; inputs the project writes are in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | `core.py`, the KLayout script that draws the core (psw, zcs, iref, hdiv) from the kit's PCells (`make layout` writes `build/layout/*.gds`, and with `signoff extract` and `merge_fingers.py` the core's netlist `build/layout/core.spice`), and `png.py`, which draws `doc/layout-core.png` (`make layout-png`) |
| `signoff/` | the configurations (`reuboost.toml` of the whole circuit, `core.toml` of the drawn core), the locked limits and the pending list |
| `doc/` | the design review record, the corner crossings (`crossings.md`), the notes on design failures, the layout plot, and `results_table.py`, which prints the table of results above from a run's `values.csv` |
