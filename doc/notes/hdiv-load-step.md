# hdiv: VH error with the power-stage load

With 15 pF flying and 22.5 pF reservoir capacitance, 2 pC pulses every 2.7 us moved
VH by 11.7 % (tt) and 16.8 % (slow) of VDD/2, against 10 %.

Cause: the pulse itself, 2 pC on 37.5 pF, is 53 mV; the mean shift I/(4 f Cfly) adds
16 mV.

Fix: 34 pF flying and 51 pF reservoir (4 and 6 cap_cmim of 75x75 um). The worst
error is now 5.6 % at tt and 8.0 % at slow.
