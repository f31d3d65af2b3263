* ============================================================================
* zcs.spice -- zero-current comparator and output-switch latch
* ============================================================================
* Idle leakage at ff, 85 C, 1.3 V sets the logic's sizes. While the
* comparator sleeps every gate holds one network off: an off PMOS is 0.3-0.5
* um long (0.26 / 0.15 nA at 0.3 um wide, 0.48 at 0.2 um), an off NMOS stays
* at 0.13 um and narrow (0.52 nA; longer NMOS leak more in this kit) and is
* stacked where it can be (0.16 nA). NMOS that are on while idle are narrow
* too, for their gate current (0.27 nA per um at 1.3 V). Most trip edges move
* a gate back to its idle state, through devices that are on while idle.
* The schematic holds no wire loads, so that LVS matches it to the drawn
* core: the whole-circuit runs simulate the drawn core, extracted, and the
* power-stage and block runs this schematic (signoff/reuboost.toml). Weak
* gates on slow inputs (TDB on the timeout ramp) then switch bare nodes,
* where ngspice stopped on a timestep too small with 1 fF on them;
* benches/run_deck.py retries a stopped run with other options.
* Bias: IBZ (about 100 nA from iref while MEN) into a diode sets NB, which
* stays put while the comparator sleeps; every branch is gated at its drain,
* so it wakes with its sink biased. NB settles within about 10 us of MEN
* rising (2 pF of sink gates), well inside the 128 us pause. The comparator
* runs from NG falling to PON falling.

.subckt zcs_inv A Y VDD VSS wn=0.15u wp=0.3u nl=0.13u pl=0.3u
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l={nl}
.ends zcs_inv

* inverter with a stacked pull-down, for outputs high while idle
.subckt zcs_invs A Y VDD VSS wn=0.15u wp=0.3u pl=0.3u
XMP  Y  A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMN1 Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_invs

.subckt zcs_nand2 A B Y VDD VSS wn=0.3u wpa=0.3u wpb=0.3u pla=0.3u plb=0.3u
XMPA Y  A VDD VDD sg13_lv_pmos w={wpa} l={pla}
XMPB Y  B VDD VDD sg13_lv_pmos w={wpb} l={plb}
XMNA Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nand2

* NAND gates whose A input is off while idle: its pull-down is stacked
.subckt zcs_nand2a A B Y VDD VSS wn=0.3u wpa=0.3u wpb=0.3u pla=0.3u plb=0.3u
XMPA Y  A VDD VDD sg13_lv_pmos w={wpa} l={pla}
XMPB Y  B VDD VDD sg13_lv_pmos w={wpb} l={plb}
XMNA Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMNC n1 A n2  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n2 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nand2a

.subckt zcs_nand3a A B C Y VDD VSS wn=0.3u wp=0.3u pl=0.3u
XMPA Y  A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPB Y  B VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPC Y  C VDD VDD sg13_lv_pmos w={wp} l={pl}
XMNA Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMND n1 A n2  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n2 B n3  VSS sg13_lv_nmos w={wn} l=0.13u
XMNC n3 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nand3a

.subckt zcs_nand3 A B C Y VDD VSS wn=0.6u wp=0.3u pl=0.3u
XMPA Y  A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPB Y  B VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPC Y  C VDD VDD sg13_lv_pmos w={wp} l={pl}
XMNA Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B n2  VSS sg13_lv_nmos w={wn} l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nand3

* NOR gates with stacked pull-downs, for outputs high while idle
.subckt zcs_nor2 A B Y VDD VSS wp=0.6u pl=0.3u wn=0.15u
XMPA n1 A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPB Y  B n1  VDD sg13_lv_pmos w={wp} l={pl}
XMNA Y  A na  VSS sg13_lv_nmos w={wn} l=0.13u
XMNC na A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y  B nb  VSS sg13_lv_nmos w={wn} l=0.13u
XMND nb B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nor2

.subckt zcs_nor3 A B C Y VDD VSS wp=0.6u pl=0.3u wn=0.15u
XMPA n1 A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPB n2 B n1  VDD sg13_lv_pmos w={wp} l={pl}
XMPC Y  C n2  VDD sg13_lv_pmos w={wp} l={pl}
XMNA Y  A na  VSS sg13_lv_nmos w={wn} l=0.13u
XMND na A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y  B nb  VSS sg13_lv_nmos w={wn} l=0.13u
XMNE nb B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y  C nc  VSS sg13_lv_nmos w={wn} l=0.13u
XMNF nc C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nor3

* Y = not (A and B or C); pull-downs stacked for an output high while idle
.subckt zcs_aoi21 A B C Y VDD VSS wp=0.6u pl=0.3u wn=0.3u wc=0.15u
XMPA n1 A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPB n1 B VDD VDD sg13_lv_pmos w={wp} l={pl}
XMPC Y  C n1  VDD sg13_lv_pmos w={wp} l={pl}
XMNA Y  A na  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB na B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y  C nc  VSS sg13_lv_nmos w={wc} l=0.13u
XMND nc C VSS VSS sg13_lv_nmos w={wc} l=0.13u
.ends zcs_aoi21

* PMOS gain stage against a gated sink; output loaded by RL to REF
.subckt zcs_gst IN OUT REF EN NB VOUT VSS
XMP   OUT   IN    VOUT  VOUT sg13_lv_pmos w=2u   l=0.3u   ; replica of the reference diode
XME1  OUT   EN    DE    VSS  sg13_lv_nmos w=1u   l=0.13u  ; stacked: idle leakage
XME2  DE    EN    D     VSS  sg13_lv_nmos w=1u   l=0.13u
XMS   D     NB    VSS   VSS  sg13_lv_nmos w=2u   l=8u     ; 2 uA, density of the input sinks
XRL   OUT   REF   VSS   rhigh w=0.5u l=20u b=0            ; gain about 3 with 2 uA at slow
.ends zcs_gst

* reference for the loaded stages: VOUT less the VSG of a 2/0.3 diode at 2 uA
.subckt zcs_ref REF EN NB VOUT VSS
XMP   REF   REF   VOUT  VOUT sg13_lv_pmos w=2u   l=0.3u
XME1  REF   EN    DE    VSS  sg13_lv_nmos w=1u   l=0.13u
XME2  DE    EN    D     VSS  sg13_lv_nmos w=1u   l=0.13u
XMS   D     NB    VSS   VSS  sg13_lv_nmos w=2u   l=8u
.ends zcs_ref

* Common-gate comparator: OUT high while LX is above VOUT.
.subckt zcs_cmp LX VOUT EN ENB OUT OUTB NB VDD VSS

* input pair, 20 um2 each for 0.7 mV of pair offset (sigma); G sits at
* VOUT less their VSG, the input stage's balance point
XMA   G     G     VOUT  VOUT sg13_lv_pmos w=20u  l=1u  ng=2
XMB   OUTA  G     LXS   VOUT sg13_lv_pmos w=20u  l=1u  ng=2
XRE   LX    LXS   VSS   rhigh w=4u  l=3.4u b=0              ; early trip, see below
* XRE: 1.76 / 1.22 / 0.80 kohm at slow / tt / fast carries B's 7 uA, so the
* comparator trips while LX is still about 12 / 8.5 / 5.5 mV above VOUT.
* rhigh's sheet and tempco make the lead largest at slow, where the logic
* and the output switch's driver are slowest. Sized for R(P1+P2) of 36 ohm
* at slow, and short enough that nothing opens ahead of the zero crossing
* at tt (doc/notes/zcs-comparator-lag.md, zcs-early-trip.md).

* 7 uA sinks, 64 um2 each for 0.4 mV of offset (sigma) through gm(n)/gm(p);
* W/L 1 leaves them saturated at G = 0.3 V (slow, 0.8 V). Drain-gated by a
* stack of two 3 um switches: a quarter of one 2 um switch's idle leakage
* at fast, a third more drop at slow
XEA1  G     EN    DA1   VSS  sg13_lv_nmos w=3u   l=0.13u
XEA2  DA1   EN    DA    VSS  sg13_lv_nmos w=3u   l=0.13u
XEB1  OUTA  EN    DB1   VSS  sg13_lv_nmos w=3u   l=0.13u
XEB2  DB1   EN    DB    VSS  sg13_lv_nmos w=3u   l=0.13u
XSA   DA    NB    VSS   VSS  sg13_lv_nmos w=8u   l=8u
XSB   DB    NB    VSS   VSS  sg13_lv_nmos w=8u   l=8u

* wake-up: until LX has risen, OUTA is held near G and X2 at VOUT. The
* sinks' drains wake at 0 and take their channel charge from the node above;
* G's diode refills it within a nanosecond, OUTA alone (40 fF) would fall to
* 0.2 V and need some 10 ns to climb back, longer than a small pulse's
* transfer at fast (doc/notes/zcs-wake-up.md). Released once LX is above
* about VDD/2, OUTA starts at the input stage's balance point and X2 on the
* below side. XPS is an NMOS, off while idle: a PMOS with its gate at VDD
* conducts once B lifts OUTA above VOUT in the slow corner's overshoot and
* pumps G up, and an NMOS left weakly on between G and OUTA while idle (two
* nodes held by nA) stops ngspice on a timestep too small at CLK edges.
XPS   G     HOLD  OUTA  VSS  sg13_lv_nmos w=4u   l=0.13u     ; OUTA >= min(G, VDD - Vtn)
XLXD  LX    EN    LXHB  VDD VSS zcs_nand2  wpa=0.3u wpb=0.15u pla=0.3u plb=0.5u
XHLB  EN    LXHB  HOLDB VDD VSS zcs_nand2a wn=0.3u wpa=0.3u wpb=0.3u
XHLD  HOLDB HOLD        VDD VSS zcs_inv    wn=0.15u wp=0.6u pl=0.3u
XREL  LXHB  REL         VDD VSS zcs_inv    wn=0.15u wp=0.3u pl=0.3u

* OUTA loaded by rhigh to a short-channel replica of G (gain about 11 at slow):
* OUTA then never leaves the linear range, and the next stage's threshold
* is the replica's level, not an inverter's
XR1   R1    EN    NB    VOUT VSS  zcs_ref
XRL1  OUTA  R1    VSS   rhigh w=0.5u l=20u b=0
XR2   R2    EN    NB    VOUT VSS  zcs_ref
XG2   OUTA  X2    R2    EN   NB   VOUT VSS zcs_gst
XMO2  X2    REL   VOUT  VOUT sg13_lv_pmos w=0.6u l=0.2u

* last stage at full swing, held low until LX has risen; its own replica
* threshold
XMP3  X3    X2    VOUT  VOUT sg13_lv_pmos w=2u   l=0.3u
XME3  X3    EN    DE3   VSS  sg13_lv_nmos w=1u   l=0.13u
XME4  DE3   EN    D3    VSS  sg13_lv_nmos w=1u   l=0.13u
XMS3  D3    NB    VSS   VSS  sg13_lv_nmos w=2u   l=8u
XMO3  X3    LXHB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u

* outputs; BELOW rises on the trip path through XI1's short PMOS
XI1   X3    OUTB  VDD VSS zcs_inv wn=0.3u wp=1.2u pl=0.13u
XI2   OUTB  OUT   VDD VSS zcs_inv wn=0.3u wp=0.3u pl=0.3u
.ends zcs_cmp

.subckt zcs LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP IBZ

* bias diode: 100 nA sets about 7 uA in each 8/8 sink at every corner; a
* narrower diode carries the narrow-width shift of Vt and gave 13 / 8 / 5 uA
XMD   IBZ   IBZ   VSS   VSS  sg13_lv_nmos w=0.5u l=34u
XCNB  IBZ   VSS   cap_cmim w=10u l=10u                          ; across the sinks
* the gated sinks leave saturation while off and move channel charge onto
* NB at each edge of EN; these gates take the opposite charge from ENB
XKA   ENB   IBZ   ENB   VSS  sg13_lv_nmos w=4u   l=8u
XKB   ENB   IBZ   ENB   VSS  sg13_lv_nmos w=4u   l=8u

* input phases
XIRS  RST_N RST   VDD VSS zcs_inv  wn=0.15u wp=0.15u pl=0.5u
XING  NG    NGB   VDD VSS zcs_invs wn=0.3u  wp=0.6u  pl=0.2u

* off phase pending: set by NG, cleared by PON or reset
XONQ  PONQ  RST   ONWB ONW  VDD VSS zcs_nor3 wp=1u pl=0.3u
XONB  NG    ONW   ONWB      VDD VSS zcs_nor2 wp=0.6u pl=0.3u

* comparator enabled from NG fall to PON fall; EN rises through XEN2's A
XEN1  ONW   NGB   ENA       VDD VSS zcs_nand2a wn=0.3u wpa=0.15u wpb=0.3u pla=0.5u
XEN2  ENA   PONQB EN        VDD VSS zcs_nand2 wn=0.3u wpa=0.8u wpb=0.3u pla=0.3u plb=0.3u  ; B holds EN while PON
XEN3  EN    ENB             VDD VSS zcs_invs wn=1.2u wp=1.2u pl=0.13u  ; drives the 64 um2 of XKA, XKB
XCMP  LX    VOUT  EN ENB COMP BELOW IBZ VDD VSS zcs_cmp

* PON latch of NAND gates: set once N is off, reset by a trip, CLK or reset.
* CLK reaches the latch only while PON is set, so that CRB does not toggle
* in skipped periods (about 5 nA of switching current at fast)
XSP1  ONW   NOFF  NGB SPB   VDD VSS zcs_nand3a wn=0.6u wp=0.3u pl=0.13u
XCR   CLK   PONQ  RST CRB   VDD VSS zcs_aoi21
XPQ   SPB   PONQB PONQ      VDD VSS zcs_nand2 wn=0.3u wpa=0.6u wpb=0.3u pla=0.3u plb=0.3u  ; B holds PONQ against kicks from COMP
XPQB  PONQ  TRIPB CRB PONQB VDD VSS zcs_nand3a wn=0.6u wp=1.2u pl=0.13u
XPO   PONQB PON             VDD VSS zcs_inv  wn=1u wp=1.2u pl=0.3u

* arming: LX seen above VOUT while PON is on
XSA1  COMP  PONQ  SAB       VDD VSS zcs_nand2 wn=0.6u
XSA2  SAB   SA              VDD VSS zcs_inv  wn=0.3u wp=0.3u pl=0.3u
XAQ   PONQB ARMB  ARM       VDD VSS zcs_nor2 wp=0.6u pl=0.3u
XAQB  SA    ARM   ARMB      VDD VSS zcs_nor2 wp=0.6u pl=0.13u wn=0.3u

* timeout: trips an unarmed cycle some 20-80 ns after PON rises
XTMP  TD    PONQB VDD VDD sg13_lv_pmos w=0.15u l=4u
XTMN  TD    PONQB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XCTD  TD    VSS   cap_cmim w=7u l=7u
XTM1  TD    TDB             VDD VSS zcs_invs wn=0.15u wp=0.15u pl=0.5u  ; slow input: weak, little crowbar

* trip when LX falls below VOUT after arming or timeout
XTR1  ARMB  TDB   AT        VDD VSS zcs_nand2 wn=0.15u wpb=0.15u plb=0.5u
XTR2  AT    BELOW TRIPB     VDD VSS zcs_nand2a wn=0.6u wpa=1.2u wpb=1.2u pla=0.13u plb=0.13u

* damper on whenever N and P are both off and no off phase is pending
XDQ   NG    PONQ  ONW DAMPQ VDD VSS zcs_nor3 wp=0.6u pl=0.3u
XDO1  DAMPQ DAMPO           VDD VSS zcs_inv  wn=0.3u wp=0.15u pl=0.5u
XDO2  DAMPO DAMP            VDD VSS zcs_invs wn=0.6u wp=0.6u pl=0.13u

.ends zcs
