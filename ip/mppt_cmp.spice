* ============================================================================
* mppt_cmp.spice -- continuous-time MPPT comparator, PMOS input
* ============================================================================
* Biased from iref through IBM (25 nA sunk, independent of VDD). The input
* pair's wells sit on its tail, which cuts the gate current into VHOLD at
* fast. The second stage has a current-source load and a switched current
* that adds to it while CMP is low, so out2 always ends at a rail and the
* stage never draws more than its 12 nA source, whatever the inputs.

.subckt mppt_cmp VIN VLOW VHOLD GUARD MEN VDD VSS CMP IBM

* control inverters
xmi_p  men_n    MEN    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
xmi_n  men_n    MEN    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xgi_p  guard_n  GUARD  VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
xgi_n  guard_n  GUARD  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* input select
xsvin  VIN   guard_n  inp  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsvlo  VLOW  GUARD    inp  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* bias: IBM's diode; held at VDD while off, when iref no longer sinks IBM
xpb    IBM   IBM    VDD   VDD   sg13_lv_pmos w=1u l=2u ng=1
xboff  IBM   MEN    VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1

* tail, 4 x IBM
xpt    tail  IBM    VDD   VDD   sg13_lv_pmos w=4u l=2u ng=4

* input pair, 32 um2 each; W/L 0.5 lifts VSG so the pair stays saturated at fast
xp1    mir   inp    tail  tail  sg13_lv_pmos w=3.96u l=8u ng=1    ; 1 % narrower: sets the offset near +1 mV
xp2    out1  VHOLD  tail  tail  sg13_lv_pmos w=4u l=8u ng=1

* mirror load, 60 um2 each (0.5 mV sigma), long so it saturates at fast
xn1    mir   mir    VSS   VSS   sg13_lv_nmos w=3u l=20u ng=1
xn2    out1  mir    VSS   VSS   sg13_lv_nmos w=3u l=20u ng=1

* second stage, 0.5 x IBM load; xn3 small so out1 carries little gate
xp3    out2  IBM    VDD   VDD   sg13_lv_pmos w=0.5u l=2u ng=1
xn3    out2  out1   VSS   VSS   sg13_lv_nmos w=0.4u l=10u ng=1

* latch: another 0.5 x IBM into out2 while CMP is low, about 0.2 mV of hysteresis
xph1   hys   IBM    VDD   VDD   sg13_lv_pmos w=0.5u l=2u ng=1
xph2   out2  CMP    hys   VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1

* output, CMP = NOR(out2, men_n): held low while off, out2 held high
xo_pa  onor  men_n  VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
xo_pb  CMP   out2   onor  VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
xo_na  CMP   out2   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_nb  CMP   men_n  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
xo2off out2  MEN    VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1

* off state: out1 low, so the second stage draws nothing
xoff1  out1  men_n  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends mppt_cmp
