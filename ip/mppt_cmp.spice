* ============================================================================
* mppt_cmp.spice -- continuous-time MPPT comparator, PMOS input
* ============================================================================
* The input pair's wells sit on its tail, which cuts the gate current into
* VHOLD at fast from 7 pA to 2 pA.

.subckt mppt_cmp VIN VLOW VHOLD GUARD MEN VDD VSS CMP IBM

* control inverters
xmi_p  men_n    MEN    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
xmi_n  men_n    MEN    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xgi_p  guard_n  GUARD  VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
xgi_n  guard_n  GUARD  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* input select
xsvin  VIN   guard_n  inp  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsvlo  VLOW  GUARD    inp  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* bias, (VDD - VSG)/RBIAS = 20 nA at tt: 108 segments of 0.5x100 um
xpb    pb    pb     VDD   VDD   sg13_lv_pmos w=2u l=1u ng=1
xrb    pb    nrb    VSS   rhigh w=0.5u l=100u b=107
xbon   nrb   MEN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
xboff  pb    MEN    VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1

* start-up kick: the bias resistor alone takes tens of us to pull pb down
xkick  pb    men_n  cap_cmim w=7u l=7u

* tail, 4 x bias
xpt    tail  pb     VDD   VDD   sg13_lv_pmos w=8u l=1u ng=4

* input pair, 20 um2 each (0.5 mV sigma)
xp1    mir   inp    tail  tail  sg13_lv_pmos w=10.2u l=2u ng=2    ; 2 % wider: +0.6 mV
xp2    out1  VHOLD  tail  tail  sg13_lv_pmos w=10u l=2u ng=2

* mirror load, 60 um2 each (0.5 mV sigma), long so it saturates at fast
xn1    mir   mir    VSS   VSS   sg13_lv_nmos w=3u l=20u ng=1
xn2    out1  mir    VSS   VSS   sg13_lv_nmos w=3u l=20u ng=1

* second stage, 1.2 x bias: xn3 at 0.6 of xn2 W/L trips at balance
xp3    out2  pb     VDD   VDD   sg13_lv_pmos w=2.4u l=1u ng=1
xn3    out2  out1   VSS   VSS   sg13_lv_nmos w=0.9u l=10u ng=1

* output, CMP = NOR(out2, men_n): held low while off
xo_pa  onor  men_n  VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
xo_pb  CMP   out2   onor  VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
xo_na  CMP   out2   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_nb  CMP   men_n  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1

* off state: out1 low, so the second stage draws nothing
xoff1  out1  men_n  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends mppt_cmp
