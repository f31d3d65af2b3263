# iref: start-up, ringing and off current

**Seen.** In start-up transients of the first cuts (MEN rising through
1 kohm, every corner and the process-against-passives crossings):
- with no capacitor on y, the VGS/R core rang for the whole run at tt and fast;
- a start-up circuit that sensed both cores and pulled a shared node up
  through a stack of long PMOS joined M1's drain to the PTAT core's gate
  through the kick devices, and at slow both cores settled at a wrong point;
  the PMOS stack also drew 10 nA of gate current at fast;
- with the PMOS gates held at VDD while off, the off current at fast was
  62 nA (M2 and the PTAT device leaking from VDD through the gate pull-ups);
- with a strong supply switch, the core overshot at ff, -40 C until M1
  pulled y to ground, and crept back from near zero current for 30 us.

**Fix.** A 0.2 pF capacitor on y as the dominant pole. No static start-up:
while MEN is low the supply switch is open and the PMOS gates and y are
held low, and a 0.12 pF capacitor from MEN kicks y up as MEN rises. The
supply switch is a weak 0.3/2 um PMOS, which slows the first current
surge. iref_start now settles within 3.5 / 3.6 / 4.4 us at tt / slow /
fast and within 10.4 us at every crossing tried; the off current is 2 nA
at fast.
