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

Every figure is from the schematic unless it says otherwise. The core (psw, hdiv, zcs and iref) is drawn by `layout/core.py` and judged by `signoff/core.toml` (DRC, LVS, and the midpoint divider's row on its extracted netlist), but the whole-circuit rows are still judged on the schematics. The
sequencer acts in every whole-circuit run, in Icarus through d_cosim behind
the kit's standard-cell buffers, which draw from a supply of their own. Its
cells' charge enters the whole-circuit figures from their own transistor run
at the same corner in the same bench (`benches/seq_tran.sp`, counted period by
period by `meas/seq_energy.py`); the table's whole-circuit figures are from
the CI run before that, with neither the cells nor the buffers in them.

The rows below are the specification's (reuboost specification, section 3)
and the project's own, measured on the schematic in the CI run of this
revision (`bash .ci/run` on a clean clone, `signoff run signoff/reuboost.toml`,
2026-12-21, 35 minutes on 8 cores, verdict SIGNOFF OPEN).

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| efficiency, Voc 0.2 V, VOUT 1.1 V | at least 50 % | 82.4 % | 83.5 % | 80.2 % | met |
| tracking, mean Vin from Voc/2, Voc 0.1 / 0.2 V | at most 10 % | 0.20 / 0.94 % | 1.19 / 2.90 % | 3.38 / 3.90 % | met |
| controller power, Voc 0.2 V, 1.1 V | at most 8 uW | 2.13 uW | | | met, flops not counted |
| function at typical (function_tt) | at least 50 % | 82.4 % | | | met |
| function at each corner's own VOUT (0.8, 1.1, 1.3 V) | at least 50 % | 82.4 % | 74.3 % | 77.9 % | met |
| zcs mismatch, 30 samples, share good | at least 0.966 | | 0.60 | | unmet |
| hold drift over 8.2 ms | at most 3 mV | | | 1.72 mV | met |
| idle current, Voc 0, 1.3 V | at most 1 uA | | | 1.33 uA | unmet |
| model agreement | at most 5 pp | | | | not built |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | met |
| sequencer cells on transistors, wrong outputs | 0 | 0 | 0 | 0 | met |
| sequencer cells, frame-mean current with every run skipped | at most 0.45 uA at fast | 0.061 uA | 0.038 uA | 0.521 uA | unmet at fast |
| sequencer slack and routing | | | | | not built |
| zcs unarmed trips, Voc 0.06 to 0.2 V | 0 | 0 | 0 | 0 | met |
| N and P2 overlap | 0 ns | 0 | 0 | 0 | met |
| zero crossing to P2 off | at most 15 ns | -0.6 ns | 9.5 ns | 3.2 ns | met |
| midpoint through 20 fired periods | at most 10 % | 3.1 % | 3.0 % | 3.7 % | met |
| drain below the guard, Voc 20 and 40 mV | at most 1 uA | 0.11 uA | 0.07 uA | 1.12 uA | unmet at fast |
| net power above the guard, Voc 60 and 90 mV | at least 0 uW | 4.3 / 14.5 uW | 5.0 / 13.9 uW | -1.46 / 5.1 uW | unmet at fast |
| MPPT comparator offset, nominal | at most 2 mV | 1.08 mV | 1.28 mV | 0.74 mV | met |
| MPPT comparator delay, 2 mV overdrive | at most 300 ns at slow | 2743 ns | 7089 ns | 1265 ns | unmet |
| MPPT comparator offset sigma, 30 samples | at most 1 mV | 1.05 mV | | | unmet |
| midpoint divider under 2 pC pulses / idle | 10 % / 3 % | 5.6 / 0.32 % | 8.0 / 0.31 % | 5.0 / 0.33 % | met |

Other figures of the same run: efficiency at Voc 0.1 V is 73.0 % at tt,
68.3 % at slow (0.8 V) and 37.6 % at fast (1.3 V), where the controller draws
7.3 uW; controller power at Voc 0.2 V is 0.82 uW at slow (0.8 V) and 4.81 uW at
fast (1.3 V). The two sequencer rows are from `signoff sim` runs of the
bench `seq_tran` of this revision at each corner. With the cells counted,
`signoff sim` runs of this revision gave: harvest at tt, Voc 0.2 V,
82.2 % with 2.31 uW of controller power, 0.09 uW of it the cells'; idle at fast
1.83 uA, 0.52 uA of it the cells'; low_voc at fast, Voc 60 mV, -2.10 uW. What is not met or not built
stands in `signoff/pending` with its reason.

Runs of the present revision (`signoff sim`, schematic, the core's blocks
without estimated wire loads, whole-circuit decks at a charge tolerance of
1e-15 C): harvest at tt, Voc 0.2 V, 80.1 % with 1.76 uW of controller power and
0.77 % tracking error; idle at fast 1.12 uA (0.52 uA the cells'); low_voc at
fast, Voc 60 mV, -7.70 uW, every run firing now that the guard level comes
from iref (`doc/notes/foc_sh-guard-level.md`), and +4.43 uW at tt. The zcs rows, from its
block runs: 30 of 30 mismatch samples good at slow (reverse share 3.68 to
4.50 %), zero crossing to P2 off at most 6.47 ns at slow, sigma of the trip
point 0.73 mV at slow, 18.5 nA off at fast. On the drawn core extracted
(`signoff run signoff/core.toml`) the midpoint divider stays within 5.76 /
8.62 / 5.09 % of VDD/2 at tt / slow / fast under 2 pC pulses. The crossings
of the specification's section 9 are in `doc/crossings.md`.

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
| `tests/` | pytest tests of the measurement scripts; inputs the project writes are in `tests/cases/` |
| `layout/` | `core.py`, the KLayout script that draws the core (psw, hdiv, iref, zcs) from the kit's PCells (`make layout` writes `build/layout/*.gds`), and `png.py`, which draws `doc/layout-core.png` (`make layout-png`) |
| `signoff/` | the configurations (`reuboost.toml` of the whole circuit, `core.toml` of the drawn core), the locked limits and the pending list |
| `doc/` | the design review record and the notes on design failures |
