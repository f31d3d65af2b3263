* ============================================================================
* zcs.spice -- zero-current comparator and output-switch latch
* ============================================================================
* Logic PMOS are 0.2 um long: off in idle, at ff 85 C they leak a third of a
* 0.13 um device. NMOS stay at 0.13 um, where this kit's NMOS leaks least.
* Bias: IBZ (about 100 nA from iref while MEN) into a diode sets NB, which
* stays put while the comparator sleeps; every branch is gated at its drain,
* so it wakes with its sink biased. NB settles within about 10 us of MEN
* rising (2 pF of sink gates), well inside the 128 us pause. The comparator
* runs from NG falling to PON falling.

.subckt zcs_inv A Y VDD VSS wn=0.3u wp=0.6u nl=0.13u pl=0.2u
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l={nl}
.ends zcs_inv

.subckt zcs_nor2 A B Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=1.2u l=0.2u
XMPB Y  B n1  VDD sg13_lv_pmos w=1.2u l=0.2u
XMNA Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends zcs_nor2

.subckt zcs_nor3 A B C Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=1.8u l=0.2u
XMPB n2 B n1  VDD sg13_lv_pmos w=1.8u l=0.2u
XMPC Y  C n2  VDD sg13_lv_pmos w=1.8u l=0.2u
XMNA Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNC Y  C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends zcs_nor3

.subckt zcs_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.2u
XMPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.2u
XMNA Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nand2

.subckt zcs_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XMPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.2u
XMPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.2u
XMPC Y  C VDD VDD sg13_lv_pmos w={wp} l=0.2u
XMNA Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u
XMNB n1 B n2  VSS sg13_lv_nmos w={wn} l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_nand3

* PMOS gain stage against a gated sink; output loaded by RL to REF
.subckt zcs_gst IN OUT REF EN NB VOUT VSS
XMP   OUT   IN    VOUT  VOUT sg13_lv_pmos w=2u   l=0.3u   ; replica of the reference diode
XME   OUT   EN    D     VSS  sg13_lv_nmos w=1u   l=0.13u
XMS   D     NB    VSS   VSS  sg13_lv_nmos w=2u   l=8u     ; 2 uA, density of the input sinks
XRL   OUT   REF   VSS   rhigh w=0.5u l=20u b=0            ; gain about 3 with 2 uA at slow
.ends zcs_gst

* reference for the loaded stages: VOUT less the VSG of a 2/0.3 diode at 2 uA
.subckt zcs_ref REF EN NB VOUT VSS
XMP   REF   REF   VOUT  VOUT sg13_lv_pmos w=2u   l=0.3u
XME   REF   EN    D     VSS  sg13_lv_nmos w=1u   l=0.13u
XMS   D     NB    VSS   VSS  sg13_lv_nmos w=2u   l=8u
.ends zcs_ref

* Common-gate comparator: OUT high while LX is above VOUT.
.subckt zcs_cmp LX VOUT EN ENB OUT OUTB NB VDD VSS

* input pair, 20 um2 each for 0.7 mV of pair offset (sigma); G sits at
* VOUT less their VSG, the input stage's balance point
XMA   G     G     VOUT  VOUT sg13_lv_pmos w=20u  l=1u  ng=2
XMB   OUTA  G     LXS   VOUT sg13_lv_pmos w=20u  l=1u  ng=2
XRE   LX    LXS   VSS   rhigh w=4u  l=1.8u b=0              ; early trip, see below
* XRE: 0.93 / 0.66 / 0.44 kohm at slow / tt / fast carries B's 7 uA, so the
* comparator trips while LX is still some mV above VOUT. rhigh's sheet and
* tempco make the lead largest at slow, where the logic and the output switch's
* driver are slowest (doc/notes/zcs-comparator-lag.md).

* 7 uA sinks, 64 um2 each for 0.4 mV of offset (sigma) through gm(n)/gm(p);
* W/L 1 leaves them saturated at G = 0.3 V (slow, 0.8 V). Drain-gated: the
* switches are 2 um, their leakage at fast against their drop at slow
XEA   G     EN    DA    VSS  sg13_lv_nmos w=2u   l=0.13u
XEB   OUTA  EN    DB    VSS  sg13_lv_nmos w=2u   l=0.13u
XSA   DA    NB    VSS   VSS  sg13_lv_nmos w=8u   l=8u
XSB   DB    NB    VSS   VSS  sg13_lv_nmos w=8u   l=8u

* OUTA loaded by rhigh to a short-channel replica of G (gain about 11 at slow):
* OUTA then never leaves the linear range, and the next stage's threshold
* is the replica's level, not an inverter's
XR1   R1    EN    NB    VOUT VSS  zcs_ref
XRL1  OUTA  R1    VSS   rhigh w=0.5u l=20u b=0
XR2   R2    EN    NB    VOUT VSS  zcs_ref
XG2   OUTA  X2    R2    EN   NB   VOUT VSS zcs_gst

* last stage at full swing, low while off; its own replica threshold
XMP3  X3    X2    VOUT  VOUT sg13_lv_pmos w=2u   l=0.3u
XME3  X3    EN    D3    VSS  sg13_lv_nmos w=1u   l=0.13u
XMS3  D3    NB    VSS   VSS  sg13_lv_nmos w=2u   l=8u
XMO3  X3    ENB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XMO2  X2    EN    VOUT  VOUT sg13_lv_pmos w=0.3u l=0.2u    ; holds the last stage off

XI1   X3    OUTB  VDD VSS zcs_inv wn=0.6u wp=1.2u
XI2   OUTB  OUT   VDD VSS zcs_inv
.ends zcs_cmp

.subckt zcs LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP IBZ

* bias diode: 100 nA sets about 7 uA in each 8/8 sink at every corner; a
* narrower diode carries the narrow-width shift of Vt and gave 13 / 8 / 5 uA
XMD   IBZ   IBZ   VSS   VSS  sg13_lv_nmos w=0.5u l=34u
XCNB  IBZ   VSS   cap_cmim w=10u l=10u
XWNB  IBZ   VSS   cparasitic c=20f                          ; across the sinks
* the gated sinks leave saturation while off and move channel charge onto
* NB at each edge of EN; these gates take the opposite charge from ENB
XKA   ENB   IBZ   ENB   VSS  sg13_lv_nmos w=4u   l=8u
XKB   ENB   IBZ   ENB   VSS  sg13_lv_nmos w=4u   l=8u

* input phases
XIRS  RST_N RST   VDD VSS zcs_inv wn=0.15u wp=0.3u
XING  NG    NGB   VDD VSS zcs_inv wn=0.15u wp=0.3u

* off phase pending: set by NG, cleared by PON or reset
XONQ  PONQ  RST   ONWB ONW  VDD VSS zcs_nor3
XONB  NG    ONW   ONWB      VDD VSS zcs_nor2

* comparator enabled from NG fall to PON fall
XEN1  ONW   NGB   ENA       VDD VSS zcs_nand2
XEN2  ENA   PONQB EN        VDD VSS zcs_nand2
XEN3  EN    ENB             VDD VSS zcs_inv wn=0.6u wp=1.2u  ; drives the 64 um2 of XKA, XKB
XWEN  EN    VSS   cparasitic c=10f
XWENB ENB   VSS   cparasitic c=20f
XCMP  LX    VOUT  EN ENB COMP BELOW IBZ VDD VSS zcs_cmp

* PON latch of NAND gates: set once N is off, reset by a trip, CLK or reset
XSP1  ONW   NOFF  NGB SPB   VDD VSS zcs_nand3
XCR   CLK   RST   CRB       VDD VSS zcs_nor2
XPQ   SPB   PONQB PONQ      VDD VSS zcs_nand2
XPQB  TRIPB CRB   PONQ PONQB VDD VSS zcs_nand3 wn=1.2u wp=1.2u
XPO   PONQB PON             VDD VSS zcs_inv wn=2u wp=2u

* arming: LX seen above VOUT while PON is on
XSA1  COMP  PONQ  SAB       VDD VSS zcs_nand2
XSA2  SAB   SA              VDD VSS zcs_inv wn=0.15u wp=0.3u
XAQ   PONQB ARMB  ARM       VDD VSS zcs_nor2
XAQB  SA    ARM   ARMB      VDD VSS zcs_nor2

* timeout: trips an unarmed cycle some 20-80 ns after PON rises
XTMP  TD    PONQB VDD VDD sg13_lv_pmos w=0.15u l=4u
XTMN  TD    PONQB VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XCTD  TD    VSS   cap_cmim w=7u l=7u
XTM1  TD    TDB             VDD VSS zcs_inv wn=0.15u wp=0.15u nl=1u pl=1u  ; slow input: long, little crowbar

* trip when LX falls below VOUT after arming or timeout
XTR1  ARMB  TDB   AT        VDD VSS zcs_nand2
XTR2  BELOW AT    TRIPB     VDD VSS zcs_nand2 wn=1.2u wp=1.2u

* damper on whenever N and P are both off and no off phase is pending
XDQ   NG    PONQ  ONW DAMPQ VDD VSS zcs_nor3
XDO1  DAMPQ DAMPO           VDD VSS zcs_inv wn=0.15u wp=0.3u
XDO2  DAMPO DAMP            VDD VSS zcs_inv wn=0.3u wp=0.6u
.ends zcs
