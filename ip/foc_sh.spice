* ============================================================================
* foc_sh.spice -- fractional open-circuit sample and hold
* ============================================================================
* Sample switch at minimum length: in this kit the halo raises the threshold
* at L = 0.13 um, so 0.3/0.13 leaks 1.6 pA at fast where 0.15/1 leaks 32 pA.

.subckt foc_sh VIN VHOLD VLOW DIV_EN SAMPLE VDD VSS IBL

* divider, 9 over 8 segments of 1x7 um (about 10 kohm each)
xrtop  VIN   tap   VSS  rhigh w=1u l=7u b=8
xrbot  tap   nbot  VSS  rhigh w=1u l=7u b=7
xen    nbot  DIV_EN  VSS  VSS  sg13_lv_nmos w=4u l=0.13u ng=2     ; 0.4 kohm, 0.5 % of the bottom leg

* sample switch and 30 pF hold, (43 kohm + 13 kohm) x 30 pF = 1.7 us at tt
xsw    tap   SAMPLE  VHOLD  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1    ; 1.6 pA at fast
xch1   VHOLD  VSS  cap_cmim w=58u l=58u
xch2   VHOLD  VSS  cap_cmim w=58u l=58u
xch3   VHOLD  VSS  cap_cmim w=58u l=58u
xch4   VHOLD  VSS  cap_cmim w=58u l=58u
xch5   VHOLD  VSS  cap_cmim w=58u l=58u
xch6   VHOLD  VSS  cap_cmim w=58u l=58u

* guard reference: iref's IBL in rhigh, about 23 mV at every corner and any
* VDD (a tap of VDD skipped Voc 60 mV at 1.3 V). The resistor is the load
* IBL is set against in iref_start. IBL flows only while MEN, which covers
* the pause and its guard period. XRJN joins the comparator's guard input;
* it carries no DC current
xrlow    IBL    VSS     VSS  rhigh w=0.5u l=25u b=9
xrjn     IBL    VLOW    VSS  rhigh w=0.5u l=2u  b=0

* wire loads, estimated
xwhold  VHOLD  VSS  cparasitic c=20f
xwtap   tap    VSS  cparasitic c=10f
xwlow   VLOW   VSS  cparasitic c=10f

.ends foc_sh
