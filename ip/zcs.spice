* ============================================================================
* zcs.spice -- zero-current comparator and output-switch latch
* ============================================================================

.subckt zcs_inv A Y VDD VSS wn=0.3u wp=0.6u
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends zcs_inv

.subckt zcs_nor2 A B Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPB Y  B n1  VDD sg13_lv_pmos w=1.2u l=0.13u
XMNA Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends zcs_nor2

.subckt zcs_nor3 A B C Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=1.8u l=0.13u
XMPB n2 B n1  VDD sg13_lv_pmos w=1.8u l=0.13u
XMPC Y  C n2  VDD sg13_lv_pmos w=1.8u l=0.13u
XMNA Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNC Y  C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends zcs_nor3

.subckt zcs_nand2 A B Y VDD VSS
XMPA Y  A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y  B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y  A n1  VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends zcs_nand2

.subckt zcs_nand3 A B C Y VDD VSS
XMPA Y  A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y  B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPC Y  C VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y  A n1  VSS sg13_lv_nmos w=0.9u l=0.13u
XMNB n1 B n2  VSS sg13_lv_nmos w=0.9u l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends zcs_nand3

* Common-gate comparator: OUT high while LX is above VOUT.
.subckt zcs_cmp LX VOUT EN ENB OUT VDD VSS

* enable-gated bias, about 5 uA at tt
XMBE  NB1   ENB   VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XRB   NB1   NBIAS VSS       rhigh        w=0.5u l=8u  b=0
XMNB  NBIAS NBIAS VSS   VSS sg13_lv_nmos w=2u   l=2u
XMBO  NBIAS ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u

* input pair: small gate area so G settles within a few ns of enable
XMA   G     G     VOUT  VOUT sg13_lv_pmos w=4u  l=0.5u
XMB   OUTA  G     LX    VOUT sg13_lv_pmos w=4u  l=0.5u
XMSA  G     NBIAS VSS   VSS  sg13_lv_nmos w=2u   l=2u
XMSB  OUTA  NBIAS VSS   VSS  sg13_lv_nmos w=2u   l=2u
XMOO  OUTA  ENB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u

* gain stages
XI1   OUTA  OUTB  VDD VSS zcs_inv
XI2   OUTB  OUT   VDD VSS zcs_inv
.ends zcs_cmp

.subckt zcs LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP IBZ

* input phases
XIRS  RST_N RST   VDD VSS zcs_inv
XING  NG    NGB   VDD VSS zcs_inv

* off phase pending: set by NG, cleared by PON or reset
XONQ  PONQ  RST   ONWB ONW  VDD VSS zcs_nor3
XONB  NG    ONW   ONWB      VDD VSS zcs_nor2

* comparator enabled from NG fall to PON fall
XEN1  ONW   NGB   ENA       VDD VSS zcs_nand2
XEN2  ENA   PONQB EN        VDD VSS zcs_nand2
XEN3  EN    ENB             VDD VSS zcs_inv
XCMP  LX    VOUT  EN ENB COMP VDD VSS zcs_cmp

* PON latch: set once N is off, reset by a trip, CLK or reset
XSP1  ONW   NOFF  NGB SPB   VDD VSS zcs_nand3
XSP2  SPB   SP              VDD VSS zcs_inv
XRP1  TRIP  CLK   RST RPB   VDD VSS zcs_nor3
XRP2  RPB   RP              VDD VSS zcs_inv
XPQ   RP    PONQB PONQ      VDD VSS zcs_nor2
XPQB  SP    PONQ  PONQB     VDD VSS zcs_nor2
XPO1  PONQ  PONO            VDD VSS zcs_inv wn=0.6u wp=1.2u
XPO2  PONO  PON             VDD VSS zcs_inv wn=2u   wp=4u

* arming: LX seen above VOUT while PON is on
XSA1  COMP  PONQ  SAB       VDD VSS zcs_nand2
XSA2  SAB   SA              VDD VSS zcs_inv
XAQ   PONQB ARMB  ARM       VDD VSS zcs_nor2
XAQB  SA    ARM   ARMB      VDD VSS zcs_nor2

* timeout: trips an unarmed cycle some 20-80 ns after PON rises
XTMP  TD    PONQB VDD VDD sg13_lv_pmos w=0.15u l=4u
XTMN  TD    PONQB VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XCTD  TD    VSS   cap_cmim w=7u l=7u
XTM1  TD    TDB             VDD VSS zcs_inv
XTM2  TDB   TMO             VDD VSS zcs_inv

* trip when LX falls below VOUT after arming or timeout
XTR1  ARM   TMO   TRX       VDD VSS zcs_nor2
XTR2  COMP  TRX   TRIP      VDD VSS zcs_nor2

* damper on whenever N and P are both off and no off phase is pending
XDQ   NG    PONQ  ONW DAMPQ VDD VSS zcs_nor3
XDO1  DAMPQ DAMPO           VDD VSS zcs_inv
XDO2  DAMPO DAMP            VDD VSS zcs_inv wn=0.6u wp=1.2u
.ends zcs
