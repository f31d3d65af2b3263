# hdiv: mid-rail switches off at slow

Transmission gates with gates at 0/VDD between the flying capacitor and VH measure
26 Mohm (NMOS) and 41 Mohm (PMOS) per um at slow (VDD 0.8 V, VH 0.4 V, -40 C):
both devices sit at 0.4 V of gate drive, below their threshold.

Fix: the switch from the flying capacitor's top plate to VH is an NMOS with its gate
kicked from VH to VH + VDD, the one from the bottom plate to VH a PMOS with its gate
kicked from VH to VH - VDD. Each level is restored to VH by a cross-coupled pair.
Gate-to-channel voltage stays at VDD. The negative gate node carries only p+
diffusions in an n-well on VH, so no junction is forward biased.
