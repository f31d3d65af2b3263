# reuboost sequencer (seq)

The sequencer divides the 0.5 MHz clock into frames of 4096 periods. The
first 64 periods of a frame are the pause: switching stops, the divider is
on, the hold capacitor samples in periods 56 to 62, and in period 63 the
comparator checks the held value against the low-Voc threshold. If CMP is low
there, the next 4032 periods are a passed run in which FIRE is CMP sampled at
each CLK fall; otherwise the run is skipped and the comparator and its bias
are off. Every output changes just after a CLK fall and holds through the
CLK-high half, in which the low-side switch conducts.

## 1. Ports

The block has these pins.

| pin | direction | function |
|---|---|---|
| CLK | input | 0.5 MHz clock; everything acts on its fall |
| RST_N | input | active low; puts the frame in period 0 |
| CMP | input | mppt_cmp's output, sampled at each CLK fall |
| FIRE | output | enables the N switch's pulse in this period; registered |
| DIV_EN | output | high in periods 0-63 |
| SAMPLE | output | high in periods 56-62; registered |
| GUARD | output | high in period 63 |
| MEN | output | low in reset and period 0, high in periods 1-63 and through a passed run, low through a skipped run; registered |
| VDD, VSS | supply | VOUT and ground |

MEN restarts the bias reference iref on each rise, so iref starts at
power-up and once a frame, and the comparator's bias has periods 1 to 55
(110 us) to settle before SAMPLE.

## 2. Structure

The mapped netlist has 38 kit cells: 15 sg13g2_dfrbpq_1, 8 inverters and 15
gates, with every gate placed by hand in `rtl/seq.sv` so that synthesis keeps
it. Twelve of the flops form six twisted-ring pairs, each counting 00, 10,
11, 01 and clocked by the pair before it; pairs 0 to 2 count the period in a
block of 64 and pairs 3 to 5 count blocks. The others hold SAMPLE, MEN and
FIRE. DIV_EN and GUARD are decoded. Their decodes cannot glitch: each
transition of the ripple changes one bit per pair, the block count never
passes through block 0, and every carry meets its cause in the same gate.

## 3. Current

The cells' current was measured on transistors by the bench `seq_tran`
(schematic with estimated wire loads, `signoff sim`, this revision), as the
mean over four periods of each kind.

| figure | tt (1.1 V, 27 C) | slow (0.8 V, -40 C) | fast (1.3 V, 85 C) | budget |
|---|---|---|---|---|
| frame mean, every run skipped | 0.061 uA | 0.038 uA | 0.521 uA | 0.45 uA at fast |
| skipped run | 0.060 uA | 0.038 uA | 0.520 uA | |
| pause | 0.083 uA | 0.053 uA | 0.588 uA | |
| passed run, FIRE low | 0.076 uA | 0.049 uA | 0.556 uA | |
| FIRE rise, fall | 21, 12 fC | 15, 8 fC | 27, 17 fC | |
| CMP rise, fall | 13, 17 fC | 9, 11 fC | 40, 16 fC | |
| FIRE high | 0.03 nA | under 0.1 nA | 13.7 nA | |

At fast the fifteen flops leak about 0.37 uA of the 0.52 uA, so the budget
is not met (`doc/notes/seq-fewest-cells.md`).

## 4. Verification

The self-checking testbench runs on the RTL in Verilator and on the mapped
netlist in Icarus, four frames with two failed guards and a reset
mid-frame; the reset test checks that no output is unknown and that the
outputs in reset are those of period 0. On transistors, `seq_tran` starts two
copies of the netlist in period 59 and checks every output in every period
through GUARD, the end of SAMPLE, a failed and a passed guard and FIRE from
CMP, at each corner. SAMPLE's start and period 0 are checked in the
testbenches only.
