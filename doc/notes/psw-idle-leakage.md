# psw: idle draw of the output switch at fast

**Seen.** psw_leak at fast (ff, 1.3 V, 85 C, Voc 0) on the first output
switch: 774 nA drawn from VOUT and VDD together, against a budget of 150 nA.
The VOUT pin alone carried 1.13 uA, of which the midpoint divider returned
0.36 uA to VDD.

**Cause.** P2 (600 um at L 0.13 um) holds VOUT/2 with its body on its
source and leaks 1.9 nA per um there. The drivers added about 0.2 uA: the
NMOS that are off in idle had been lengthened to 0.2 um, and in this kit an
off NMOS leaks more when longer (3.7, 11 and 20 nA per um at L 0.13, 0.2 and
0.3 um, VDS 1.3 V, `.op` of one device at fast), while a PMOS leaks less
(3.2, 0.73 and 0.40 nA per um).

**Fix.** P2 is 400 um at L 0.3 um and P1 600 um at 0.2 um, which gives the
best leakage for a given on-resistance of the lengths tried (0.13 to
0.4 um). The NMOS that are off in idle are at 0.13 um, the PMOS at 0.2 or
0.3 um, in psw and in lsw's driver. psw_leak now gives 129 nA at fast and
18.3 ohm at tt (29.9 ohm at slow).
