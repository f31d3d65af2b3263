* ============================================================================
* iref.spice -- gated bias currents and guard threshold current
* ============================================================================
* The VGS/R core sets IBZ and IBM. M1's VGS and rhigh both fall at ff and
* with temperature, so its current stays within 22-28 nA over tt, slow and
* fast. IBL adds the PTAT core's current so that IBL through the matching
* rhigh in foc_sh (VLOW) stays within 23-25 mV.
* While MEN is low the supply switch is open and the PMOS gates and y are
* held low, so each rise of MEN restarts both cores. The switch is weak on
* purpose: a strong one lets the VGS/R core overshoot at ff, -40 C until M1
* pulls y to ground, and the core then creeps back from near zero for 30 us.

.subckt iref MEN VDD VSS IBZ IBM IBL

* enable; NMOS at minimum length, longer ones leak more at ff, 85 C
xmi_p   men_n  MEN    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
xmi_n   men_n  MEN    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
xsw     vddi   men_n  VDD   VDD  sg13_lv_pmos w=0.3u  l=2u      ; soft start

* VGS/R core: I = VGS(M1)/RV, M1 long so it sits in moderate inversion
xpa     pa     pa     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xpb     y      pa     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xm2     pa     y      x     VSS  sg13_lv_nmos w=8u    l=1u
xm1     y      x      VSS   VSS  sg13_lv_nmos w=0.5u  l=8u
xrv     x      VSS    VSS        rhigh        w=0.5u  l=50u  b=49     ; 7.9 Mohm at tt

* dominant pole on y, else the core rings at tt and fast; start kick
xcy     y      VSS    cap_cmim w=12u l=12u
xky     y      MEN    cap_cmim w=9u  l=9u

* PTAT core: I = n UT ln(4)/RP
xpg     pg     pg     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xpn     na     pg     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xma     na     na     VSS   VSS  sg13_lv_nmos w=2u    l=4u
xmb     pg     na     sp    VSS  sg13_lv_nmos w=8u    l=4u
xrp     sp     VSS    VSS        rhigh        w=0.5u  l=40u  b=29     ; 3.9 Mohm at tt

* off state
xoffa   pa     men_n  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
xoffy   y      men_n  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
xoffg   pg     men_n  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
xoffn   na     men_n  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* IBZ, sourced: 4 x the VGS/R core
xoz1    IBZ    pa     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xoz2    IBZ    pa     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xoz3    IBZ    pa     vddi  VDD  sg13_lv_pmos w=2u    l=4u
xoz4    IBZ    pa     vddi  VDD  sg13_lv_pmos w=2u    l=4u

* IBM, sunk: 1 x, cascoded by M2's twin so M1's copy sees about M1's drain
xomc    IBM    y      om    VSS  sg13_lv_nmos w=8u    l=1u
xom     om     x      oms   VSS  sg13_lv_nmos w=0.5u  l=8u
xome    oms    MEN    VSS   VSS  sg13_lv_nmos w=1u    l=0.5u

* IBL, sourced: 0.65 x VGS/R plus 0.6 x PTAT, flat through rhigh
xolv    IBL    pa     vddi  VDD  sg13_lv_pmos w=0.9u  l=4u
xolp    IBL    pg     vddi  VDD  sg13_lv_pmos w=1.7u  l=4u

* wire loads: none here; they come from the drawn core's extraction

.ends iref
