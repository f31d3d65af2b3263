* ============================================================================
* mppt_cmp.spice -- continuous-time MPPT comparator, PMOS input
* ============================================================================
* Biased from iref through IBM (25 nA sunk, independent of VDD). The input
* pair's wells sit on its tail, which cuts the gate current into VHOLD at
* fast. out2 may rest between the rails when the inputs sit at the trip
* point, so only a current-limited inverter sees it; that inverter's output
* switches a small extra load current into out2, so the pair out2/out2b is
* a latch and out2b always ends at a rail. No stage then draws more than
* its own bias, whatever the inputs.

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

* input pair, 32 um2 each, W/L 2: weak inversion for gm, and a low VSG for
* little gate current into VHOLD
xp1    mir   inp    tail  tail  sg13_lv_pmos w=8.08u l=4u ng=2    ; 1 % wider: offset 0.4 to 1.1 mV over corners
xp2    out1  VHOLD  tail  tail  sg13_lv_pmos w=8u l=4u ng=2

* mirror load, 60 um2 each (0.5 mV sigma), long so it saturates at fast
xn1    mir   mir    VSS   VSS   sg13_lv_nmos w=3u l=20u ng=1
xn2    out1  mir    VSS   VSS   sg13_lv_nmos w=3u l=20u ng=1

* second stage, 0.5 x IBM load; xn3 small so out1 carries little gate,
* W/L 0.09 so that it trips with out1 near the mirror's diode voltage at fast
xp3    out2  IBM    VDD   VDD   sg13_lv_pmos w=0.5u l=2u ng=1
xn3    out2  out1   VSS   VSS   sg13_lv_nmos w=0.9u l=10u ng=1

* latch: 0.05 x IBM more into out2 while out2b is low; a larger step widens
* the hysteresis at fast, where the first stage's gain is lowest
xph1   hys   IBM    VDD   VDD   sg13_lv_pmos w=0.15u l=6u ng=1
xph2   out2  out2b  hys   VDD   sg13_lv_pmos w=0.3u l=1u ng=1

* out2b = NOT out2, its supply limited to 0.5 x IBM; xi_n long so that an
* out2 resting low leaves out2b high. Lengths of 0.5 to 1 um in the loop:
* with minimum lengths the latch's flip stopped the hold bench at fast on a
* time step too small
xis    isrc  IBM    VDD   VDD   sg13_lv_pmos w=0.5u l=2u ng=1
xi_p   out2b out2   isrc  VDD   sg13_lv_pmos w=0.3u l=0.5u ng=1
xi_n   out2b out2   VSS   VSS   sg13_lv_nmos w=0.15u l=1u ng=1
xi2_p  out2c out2b  VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2_n  out2c out2b  VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1

* output, CMP = NOR(out2c, men_n): held low while off, out2 held high
xo_pa  onor  men_n  VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
xo_pb  CMP   out2c  onor  VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
xo_na  CMP   out2c  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_nb  CMP   men_n  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
xo2off out2  MEN    VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1

* off state: out1 low, so the second stage draws nothing
xoff1  out1  men_n  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends mppt_cmp
