* ============================================================================
* psw.spice -- split PMOS output switch with midpoint clamp
* ============================================================================

.subckt psw_inv A Y VDD VSS wn=0.3u wp=0.6u nl=0.13u pl=0.13u
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l={nl}
.ends psw_inv

.subckt psw_nor2 A B Y VDD VSS
XMPA n1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPB Y  B n1  VDD sg13_lv_pmos w=1.2u l=0.13u
XMNA Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends psw_nor2

.subckt psw LX VOUT VH VDD VSS PON NG DAMP

* phase buffers
XPB1  PON  PONB  VDD VSS psw_inv wn=1u wp=2u
XPB2  PONB PONI  VDD VSS psw_inv wn=1u wp=2u

* P2 gate 0/VDD: three stages from PON, about 0.3 ns into 1 pF; devices
* off while the switch is off are 0.2 um long for leakage at fast
XP2D1 PONI P2D1 VDD VSS psw_inv wn=1u  wp=2u
XP2D2 P2D1 P2D2 VDD VSS psw_inv wn=2u  wp=6u  pl=0.2u
XP2D3 P2D2 GP2  VDD VSS psw_inv wn=8u  wp=24u nl=0.2u

* P1 gate 0/VH: pull down to VSS, transmission-gate pull-up to VH
* (a PMOS alone from VH is too weak at slow, VH near 0.4 V)
XP1N  GP1 PONI VSS VSS sg13_lv_nmos w=12u l=0.2u
XP1UP GP1 PONI VH  VDD sg13_lv_pmos w=20u l=0.13u
XP1UN GP1 PONB VH  VSS sg13_lv_nmos w=10u l=0.13u

* output devices, bodies on VOUT in one well: 600 um each for 7.5 ohm in
* series at tt (budget 4-8); off, each holds half of VOUT at VGS = 0, which
* at fast leaks 18 nA per 100 um against 0.58 uA at the full voltage
XMP1  LX  GP1 MID  VOUT sg13_lv_pmos w=600u l=0.13u ng=60
XMP2  MID GP2 VOUT VOUT sg13_lv_pmos w=600u l=0.13u ng=60

* MID clamp to VH while the N command or the damper is on
XCLO  NG DAMP CLAMPB VDD VSS psw_nor2
XCLI  CLAMPB CLAMP VDD VSS psw_inv
XMCN  MID CLAMP  VH VSS sg13_lv_nmos w=2u l=0.13u
XMCP  MID CLAMPB VH VDD sg13_lv_pmos w=4u l=0.13u

* wire loads
XCMID MID VSS cparasitic c=80f
XCGP1 GP1 VSS cparasitic c=60f
XCGP2 GP2 VSS cparasitic c=60f
.ends psw
