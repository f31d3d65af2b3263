* ============================================================================
* hdiv.spice -- two-phase 2:1 switched-capacitor divider, VH = VDD/2
* ============================================================================
* The switches at VH get boosted gates: with gates at 0/VDD they are off at
* slow 0.8 V (VH 0.4 V, -40 C). S3 gate swings VH..VH+VDD, S2 gate VH..VH-VDD,
* each level restored to VH by a cross-coupled pair. The negative nodes carry
* only PMOS diffusions (p+ in an n-well at VH), so no junction turns on.

.subckt hdiv VDD VH VSS CLK

* clock input
xckn_p  ckb  CLK  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1
xckn_n  ckb  CLK  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xckp_p  ck   ckb  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1
xckp_n  ck   ckb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* non-overlap: phase 1 while CLK high
xnor1_pa  nor1a  ckb   VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
xnor1_pb  n1     f2d   nor1a  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
xnor1_na  n1     ckb   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xnor1_nb  n1     f2d   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xnor2_pa  nor2a  ck    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
xnor2_pb  n2     f1d   nor2a  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
xnor2_na  n2     ck    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xnor2_nb  n2     f1d   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* phase drivers
xf1b_p  f1b  n1   VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1
xf1b_n  f1b  n1   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
xf1_p   f1   f1b  VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1
xf1_n   f1   f1b  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
xf2b_p  f2b  n2   VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1
xf2b_n  f2b  n2   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
xf2_p   f2   f2b  VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1
xf2_n   f2   f2b  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1

* dead time, long-L pairs: about 3 ns at tt
xd1a_p  d1a  f1   VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u ng=1
xd1a_n  d1a  f1   VSS  VSS  sg13_lv_nmos w=0.15u l=1.00u ng=1
xd1b_p  f1d  d1a  VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u ng=1
xd1b_n  f1d  d1a  VSS  VSS  sg13_lv_nmos w=0.15u l=1.00u ng=1
xd2a_p  d2a  f2   VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u ng=1
xd2a_n  d2a  f2   VSS  VSS  sg13_lv_nmos w=0.15u l=1.00u ng=1
xd2b_p  f2d  d2a  VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u ng=1
xd2b_n  f2d  d2a  VSS  VSS  sg13_lv_nmos w=0.15u l=1.00u ng=1

* boost kicks, 8x8 um (96 fF) against about 15 fF of gate
xkn1  gn1  f1b  cap_cmim w=8u l=8u
xkn2  gn2  f2b  cap_cmim w=8u l=8u
xkp1  gp1  f1   cap_cmim w=8u l=8u
xkp2  gp2  f2   cap_cmim w=8u l=8u

* level restore to VH
xrn1  gn1  gn2  VH   VH   sg13_lv_pmos w=0.30u l=0.13u ng=1
xrn2  gn2  gn1  VH   VH   sg13_lv_pmos w=0.30u l=0.13u ng=1
xrp1  gp1  gp2  VH   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
xrp2  gp2  gp1  VH   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* power switches: loop RC with 34 pF well under the 1 us phase at slow
xs1  top   f1b  VDD  VDD  sg13_lv_pmos w=6.00u l=0.13u ng=3
xs2  bot   gn1  VH   VH   sg13_lv_pmos w=6.00u l=0.13u ng=3
xs3  top   gp2  VH   VSS  sg13_lv_nmos w=3.00u l=0.13u ng=3
xs4  bot   f2   VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=3

* flying 4 x 75x75 um (34 pF): 1/(4 f C) = 15 kohm, 11 mV at 0.74 uA
xcf1  top  bot  cap_cmim w=75u l=75u
xcf2  top  bot  cap_cmim w=75u l=75u
xcf3  top  bot  cap_cmim w=75u l=75u
xcf4  top  bot  cap_cmim w=75u l=75u

* reservoir 6 x 75x75 um (51 pF): with the flying cap, 24 mV per 2 pC
xcr1  VH   VSS  cap_cmim w=75u l=75u
xcr2  VH   VSS  cap_cmim w=75u l=75u
xcr3  VH   VSS  cap_cmim w=75u l=75u
xcr4  VH   VSS  cap_cmim w=75u l=75u
xcr5  VH   VSS  cap_cmim w=75u l=75u
xcr6  VH   VSS  cap_cmim w=75u l=75u

* wire loads: none here; they come from the drawn core's extraction

.ends hdiv
