# foc_sh: hold drift at fast with 20 pF

With 20 pF of hold capacitance the held value rose 2.5 mV over 8.2 ms at fast,
inside the 3 mV of the specification's row but with little margin.

Cause: about 6 pA of net current into VHOLD at 85 C, mostly gate current of the
comparator's VHOLD input while its output follows the VIN ripple.

Fix: 30 pF (six cap_cmim of 58x58 um), with the divider cut to about 170 kohm so
that the sample still settles within 14 us at slow from an empty capacitor.
