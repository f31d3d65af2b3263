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
current, the low-Voc rows and the function rows) run on the drawn core,
extracted by Magic (capacitance only) with the parallel fingers of each
device merged (`layout/merge_fingers.py`), and on the schematics of lsw,
foc_sh, mppt_cmp and the sequencer; the power-stage and block rows run on
the schematics, which hold no wire loads. On the drawn core the zero-current
path is slower than on the schematics, and what that leaves open is in
`signoff/pending` (drawn_core) and `doc/notes/drawn-core-wiring.md`. The sequencer acts
in every whole-circuit run, in Icarus through d_cosim behind the kit's
standard-cell buffers, and its cells' charge enters the whole-circuit figures
from their own transistor run at the same corner in the same bench
(`benches/seq_tran.sp`, counted period by period by `meas/seq_energy.py`).

The table is the output of `doc/results_table.py` for the values of one run:
`bash .ci/run` on a clean clone with `../shared` beside it, 2026-12-22, of
the commit that brought the drawn core into the whole-circuit benches (its
circuits and benches are this revision's; the planted faults and the fault's
build in `signoff/core.toml` changed after it), 4057 s on 8 cores, 478
core-minutes of bench runs (`from` names
the netlist each value came from: `core extracted, rest schematic` for the
whole-circuit benches, `schematic`, or `configured` for the sequencer's RTL
bench). Rows are the specification's (reuboost specification, section 3) and
the project's own.

| row | limit | tt | slow | fast | from | state |
|---|---|---|---|---|---|---|
| efficiency | at least 50 % | 59.22 (vdd=1.1 voc=0.2) | 55.48 (vdd=1.1 voc=0.2) | 59.36 (vdd=1.1 voc=0.2) | core extracted, rest schematic | met |
| tracking | at most 10 % | 1.669 (voc=0.1); 2.245 (voc=0.2) | 4.199 (voc=0.1); 2.542 (voc=0.2) | 4.033 (voc=0.1); 0.8198 (voc=0.2) | core extracted, rest schematic | met |
| zcs_mismatch | at least 0.966 |  | 1 (mean of 30 samples) |  | schematic | met |
| hold_drift | at most 3 mV |  |  | 1.805 | schematic | met |
| idle_current | at most 1 uA |  |  | 0.9816 (voc=0) | core extracted, rest schematic | met |
| controller_power | at most 8 uW | 2.207 (vdd=1.1 voc=0.2) |  |  | core extracted, rest schematic | met |
| model_agreement | at most 5 pp |  |  |  | - | not measured |
| model_low_voc | at least 45 % |  |  |  | - | not measured |
| function_tt | at least 50 % | 59.22 (vdd=1.1 voc=0.2) |  |  | core extracted, rest schematic | met |
| function_corners | at least 50 % | 59.22 (voc=0.2) | 42.5 (voc=0.2) | 55.65 (voc=0.2) | core extracted, rest schematic | unmet |
| sequencer_bench | at most 0 | 0 |  |  | configured | met |
| sequencer_reset | at most 0 | 0 |  |  | configured | met |
| sequencer_setup_slack | at least 0 ns |  |  |  | - | not measured |
| sequencer_hold_slack | at least 0 ns |  |  |  | - | not measured |
| sequencer_routing | at most 0 |  |  |  | - | not measured |
| zcs_unarmed | at most 0 | 0 (voc=0.06); 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.06); 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.06); 0 (voc=0.1); 0 (voc=0.2) | schematic | met |
| zcs_overlap | at most 0 ns | 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.1); 0 (voc=0.2) | 0 (voc=0.1); 0 (voc=0.2) | schematic | met |
| zcs_delay | at most 15 ns | 0.445 (voc=0.1); 0.1975 (voc=0.2) | 4.449 (voc=0.1); 3.794 (voc=0.2) | 4.665 (voc=0.1); 4.604 (voc=0.2) | schematic | met |
| vh_switching | at most 10 % | 2.043 (voc=0.1); 1.799 (voc=0.2) | 3.075 (voc=0.1); 4.921 (voc=0.2) | 2.51 (voc=0.1); 2.312 (voc=0.2) | schematic | met |
| low_voc_drain | at most 1 uA | 0.3189 (voc=0.02); 0.319 (voc=0.04) | 0.224 (voc=0.02); 0.2241 (voc=0.04) | 0.9744 (voc=0.02); 0.9743 (voc=0.04) | core extracted, rest schematic | met |
| low_voc_net | at least 0 uW | -11.71 (voc=0.06); -2.046 (voc=0.09) | -4.608 (voc=0.06); 0.6422 (voc=0.09) | -13.37 (voc=0.06); -10.91 (voc=0.09) | core extracted, rest schematic | unmet |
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
| zcs_sigma | at most 1 mV |  | 0.7337 (sigma of 30 samples) |  | schematic | met |
| zcs_energy | at most 4 pJ | 2.75 | 2.234 | 3.181 | schematic | met |
| zcs_off | at most 20 nA |  |  | 18.45 | schematic | met |
| psw_leak | at most 150 nA |  |  | 128.5 | schematic | met |
| psw_ron | at most 25 ohm | 18.26 |  |  | schematic | met |

Other figures of the same run, on the drawn core: efficiency at Voc 0.1 V is
8.5 % at tt (1.1 V), 8.9 % at slow (0.8 V) and -38.4 % at fast (1.3 V), where
the output switch opens late after the zero crossing and the inductor current
reverses; on the schematics with estimated wire loads (previous revision) it
was 70.9, 62.9 and 52.9 %, and efficiency at Voc 0.2 V, 1.1 V was 80.9, 80.9
and 79.6 %. Idle at fast draws 0.98 uA, 0.52 uA of it the sequencer's cells;
during the 64-period pause the whole circuit draws 1.46 uA. The crossings of
the specification's section 9 (`doc/crossings.md`) were run on the schematics
with estimated wire loads. What is not met or not built stands in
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
