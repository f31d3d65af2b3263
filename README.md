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
   core (to be drawn) = psw + hdiv + zcs
```

## 1. Results

The table below gives the specification's rows and the project's own rows as
measured. Every figure is from the schematic, since no block is drawn yet, and
comes from one run of `bash .ci/run` (that is, `signoff run
signoff/reuboost.toml`), whose table `build/signoff/reuboost/spec/table.md` is
transcribed here. The sequencer acts in every whole-circuit run, in Icarus
through d_cosim behind the kit's standard-cell buffers. The energy of the
buffers is counted, that of the flops is not (see `signoff/pending`, key
`logic_energy`).

RESULTS_TABLE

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
Icarus Verilog, Verilator, Python 3 with numpy and pytest, and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is its
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## 3. Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: lsw, psw, hdiv, zcs, foc_sh, mppt_cmp, and the levels core and reuboost |
| `rtl/` | the sequencer `seq.sv`, its synthesis script and netlist writer, its d_cosim wrapper |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `benches/` | ngspice decks, the board around the circuit (`whole.inc`, `stage.inc`) and the runner of the whole-circuit benches |
| `meas/` | measurement scripts (Python, numpy) run after the decks |
| `tests/` | pytest tests of the measurement scripts; inputs the project writes are in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review record and the notes on design failures |
