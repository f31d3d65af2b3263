# foc_sh: sample switch leakage at fast

A 0.15/1 um NMOS sample switch, gate at 0 V, 4 mV across it (VHOLD 94 mV, tap at
VIN 90 mV), leaks 32 pA at ff, 85 C. On 20 pF that is 13 mV over one 8.2 ms hold,
against the 3 mV of the specification's hold-drift row.

Cause: the halo implants raise the threshold at short channels, so the long device
has the lower threshold. Lengthening it barely helps (0.15/4 um: 20 pA).

Fix: 0.3/0.13 um, which leaks 1.6 pA under the same bias and is 19 kohm at slow.
Charge injection of the short switch is about 0.3 fC, 15 uV on the hold capacitor.
