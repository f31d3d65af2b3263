# zcs: off current at fast over its budget

**Seen.** With the comparator off and CLK running at ff, 85 C, 1.3 V, zcs
drew 76 nA from VDD and 27 nA from VOUT (zcs alone, transient, schematic),
against a budget of 20 nA (architecture section 4).

**Cause.** An inventory of every device's terminal currents in the off
window of the zcs_power board (scratch, fast, schematic) split it up:

- every gate holds one network off. In this kit an off NMOS at 0.13 um
  leaks 0.52 nA at 0.15-0.3 um wide and 1.9 nA per um beyond, more when
  longer (5.4 / 9.8 / 13 nA per um at 0.2 / 0.3 / 0.5 um); an off PMOS
  leaks 4.2 / 1.0 / 0.54 / 0.33 nA per um at 0.13 / 0.2 / 0.3 / 0.5 um. Two
  off devices in series leak a quarter to a fifth of one;
- the comparator's drain switches, each off with 1.27 V across it: 4.3 nA
  for each 2 um switch of the input pair, 1.9 nA for each 1 um one;
- CRB, the CLK input of the PON latch, toggled in every skipped period:
  about 5 nA of switching current from VDD;
- gate current of NMOS that are on while idle, 0.27 nA per um at 1.3 V
  (7 nA in all before the resize);
- the wake-up detector on LX (doc/notes/zcs-wake-up.md) as a plain
  inverter: LX sits at VIN while idle, 0.1-0.2 V, so its NMOS was half on
  (10-18 nA).

**Attempts.** zcs_power at fast, larger of MEN high and low, schematic.

| attempt | change | off current |
|---|---|---|
| 1 | logic PMOS 0.2 um long | 66 nA (39 VDD, 27 VOUT) |
| 2 | narrower NMOS off the trip path; input-branch switches 2 um | 51 nA |
| 3 | wake-up detector and holds added (doc/notes/zcs-wake-up.md) | 82 nA |
| 4 | detector as a NAND with EN; off PMOS 0.3-0.5 um; off NMOS stacked in NOR and inverter pull-downs; every drain switch a stack of two (3 um on the input pair) | 27 nA |
| 5 | CLK gated by PONQ into the latch reset (an AOI), so CRB stands still while PON is off | 21 nA |
| 6 | NAND pull-downs stacked on the input that is off while idle; NMOS on while idle narrowed | 18 nA |
| 7 | latch and EN keepers strengthened, OUTA tie gated off while idle, wire loads | 20.0 nA |
| 8 | set-path PMOS 0.3 um long | 18.3 nA |

**Now.** 18.5 nA at fast, limit 20 nA, and 2.29 / 2.85 / 3.35 pJ a pulse at
slow / tt / fast (signoff sim zcs_power, schematic); a scratch run of the same
board split the off current into 13.0 nA from VDD, 6.2 nA from VOUT and
0.9 nA out of LX. The price is speed
on the set path: PON rises 5.3 ns after the N turn-off at slow (3.3 ns in
the first cut), so LX rides on P1's well diode for 2 ns longer. The damper's
gate current (about 0.5 nA for 4 um) is drawn through zcs's DAMP driver and
counts here; a 16 um damper switch would add about 2 nA.
