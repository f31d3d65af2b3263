# foc_sh: guard level from a tap of VDD skipped Voc 60 mV at fast

**Seen.** low_voc at fast, Voc 60 mV (VOUT 1.3 V, 85 C) gave -1.05 uW of
net power: -0.21 uW at the output and 0.85 uW of controller power, 0.68 uW
of it the sequencer's cells (`signoff sim low_voc --corner fast --at
voc=0.06`, schematic). In its waveform FIRE never rose after the pause.
MEN and DIV_EN fell at 130.0 us, the CLK fall that ends the guard period,
with CMP high: the guard had read VLOW above VHOLD and skipped the run.
The output's -0.16 uA is the idle leakage of the output switch. At tt the
same case fired, hence its +3.98 uW.

**Cause.** The fix of design review F5 (VLOW from iref's IBL in rhigh) had
reached iref and its start-up bench, whose rhigh load gives 23.6 / 24.7 /
23.2 mV at tt / slow / fast, but not foc_sh. foc_sh still made VLOW as
1/44 of VDD: 29.0 mV at 1.3 V against a held 28.2 mV at Voc 60 mV (scratch
transient of foc_sh and iref alone at fast, schematic). The guard
therefore sat at Voc 61.6 mV at 1.3 V, and by the same ratio at about
53 mV at 1.1 V.

**Fix.** VLOW is IBL in the same rhigh as in iref_start (0.5 x 25 um, 10
segments), joined to the comparator's guard input by one segment that
carries no DC current. The VDD divider, its switch and inverter are gone.
The same scratch transient gives VLOW 23.2 mV at fast against VHOLD 28.2
mV, so the guard now lets Voc above about 49 mV fire at fast (about 50 mV
at tt and 53 mV at slow from the iref_start levels and the 0.47 divider).

Below the guard nothing fires: at fast, Voc 40 mV, the drain is 0.805 uA
(row low_voc_drain, limit 1 uA; `signoff sim low_voc --corner fast --at
voc=0.04`, schematic), against 0.81 uA in the skipped 60 mV run before the
fix.

**Then.** With every run firing, the whole circuit at fast is net negative
for a second reason, the MPPT comparator (design review F8). Whole-circuit
runs, schematic, on the board before the inductor's own capacitance was
added to benches/whole.inc; with it, the same run at fast, Voc 60 mV, gave
4.25 uW out, 11.95 uW of controller power (0.76 uW the cells') and
-7.70 uW net, and at 80 mV 10.91 uW out, 9.54 uW of controller power and
+1.37 uW net (second option set of run_deck):

| run | corner | Voc | output | controller | cells | net | fired periods after 150 us |
|---|---|---|---|---|---|---|---|
| signoff sim low_voc, before the fix | fast | 60 mV | -0.21 uW | 0.85 uW | 0.68 uW | -1.05 uW | 0 of 38 |
| signoff sim low_voc | fast | 60 mV | 4.93 uW | 12.03 uW | 0.76 uW | -7.10 uW | 34 of 38 |
| signoff sim low_voc | fast | 75 mV | 9.73 uW | 10.13 uW | 0.76 uW | -0.39 uW | 34 of 38 |
| signoff sim low_voc | fast | 80 mV | 11.58 uW | 9.59 uW | 0.76 uW | 1.98 uW | 34 of 38 |
| signoff sim low_voc | fast | 90 mV | 15.55 uW | 8.70 uW | 0.76 uW | 6.85 uW | 33 of 38 |
| signoff sim low_voc | tt | 60 mV | 6.55 uW | 2.11 uW | 0.09 uW | 4.43 uW | 30 of 38 |
| signoff sim low_voc | slow | 60 mV | 5.30 uW | 0.89 uW | 0.04 uW | 4.41 uW | 32 of 38 |

The tt run finished on run_deck's third option set, after the first two
stopped on a time step too small at 135 and 213 us. Controller power and
the cells' share are the whole-circuit figures, cells included.

At fast, Voc 60 mV, VDD draws 13 to 17 uA for about 4 us whenever VIN
drifts through the held value: the comparator's second stage and output
NOR pass slowly through mid-rail, against 0.6 to 0.9 uA for the rest of
the controller between pulses. CMP lies between 10 and 90 % of VDD for 20 %
of the window. A scratch run of the same case with a redesigned comparator
whose output ends at a rail (not in this revision, schematic) gave 5.15 uW out, 5.55 uW of controller power (0.74 uW
the cells') and -0.40 uW net: the stage alone then gains about 4.4 pJ a
fired period (about 12.2 pJ into VOUT against 7.8 pJ from VDD), and the
cells, the 0.55 uA floor and the comparator's decisions take the rest.

Net power therefore breaks even near Voc 76 mV at fast, between the runs
at 75 and 80 mV, and about 1 mV higher on the present board, which gives
0.6 uW less at 80 mV. At tt and slow it is positive at 60 mV, where the
comparator's crossings cost little (controller power 2.11 and 0.89 uW);
no run was made there between the guard and 60 mV, nor at 90 mV.

**A fired period at fast, 60 mV** (zcs_delay at fast, Voc 0.06 V,
`signoff sim zcs_delay --corner fast --at voc=0.06`, schematic: 4.95 ns
worst zero crossing to P2 off, no unarmed trip, no overlap). i_L peaks at
1.27 mA (16 pJ stored) in steady state. PON rises 1 ns after the N command
and P2 closes 1.7 ns after it, while LX has only reached 0.47 V: at 1.3 mA
the 3.8 pF on LX rise at 0.38 V/ns, so VOUT charges LX the last 0.8 V
through the output switch. The comparator is armed and trips on its own
(no timeout); P2 opens 4.8 ns after the zero crossing with -0.3 mA left,
i_L reaches -0.5 mA while LX's charge returns towards VIN (about 3 pJ a
pulse at 1.3 V), LX falls to -0.22 V and the damper brings it back to VIN
within about 90 ns without ringing. Nothing in the fired period is out of
order: at 1.3 V what decides the balance is the fixed energy a pulse (the
switches' gates, zcs, LX's charge) against 16 pJ stored.

The fix leaves the power stage as it was. Its rows on the present
zcs_delay board (`signoff sim zcs_delay`, schematic): zero crossing to P2
off at most 5.10 ns at slow, Voc 0.1 V, 0.47 ns at tt, Voc 0.2 V, and
4.95 ns at fast, Voc 0.06 V (that one on the board before FIRE waited for
the bias); no unarmed trip and no overlap in any of them.

**Now.** With mppt_cmp's railed output (`doc/notes/mppt_cmp-latch-after-nor.md`)
merged, the CI rehearsal of that revision (`bash .ci/run` on a clean clone,
schematic) gave at fast, Voc 60 mV, 4.51 uW out, 5.69 uW of controller power
(0.74 uW the cells') and -1.18 uW net; +9.87 uW at 90 mV; +4.01 / +4.49 uW at
tt / slow at 60 mV. The row stays unmet at fast, 60 mV (`signoff/pending`).
