# mppt_cmp: mirror load out of saturation at fast

With 8/8 um NMOS mirror devices the offset was +1.3 mV at tt and +4.4 mV at fast.

Cause: at ff and 85 C the long, wide device carries the tail's half at 58 mV of
gate voltage, so the diode's drain sits at 58 mV and the mirror output at 78 mV,
both below the 4 kT/q that saturation in weak inversion needs. The two drains then
set unequal currents.

Fix: 3/20 um, the same area at 6.7 times the current density, which puts the diode
at 152 mV at fast. The second-stage NMOS keeps 0.6 of the mirror's W/L. The
offset is now +0.74 mV at fast, +1.08 mV at tt and +1.28 mV at slow.
