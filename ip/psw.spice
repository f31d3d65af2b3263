* ============================================================================
* psw.spice -- split PMOS output switch with midpoint clamp
* ============================================================================
* Lengths are set for the idle current at ff, 85 C (psw_leak). A PMOS that
* is off leaks less when longer, an NMOS more: in this kit an off NMOS leaks
* 3.7 nA per um at L 0.13 um and 11 nA per um at 0.2 um (VDS 1.3 V), so the
* NMOS that are off in idle stay at minimum length.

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

* phase buffers; idle: PON low, PONB high, PONI low
XPB1  PON  PONB  VDD VSS psw_inv wn=0.5u wp=2u
XPB2  PONB PONI  VDD VSS psw_inv wn=1u   wp=1u  pl=0.2u

* P2 gate 0/VDD: three stages from PON, about 0.4 ns into 1.3 pF
XP2D1 PONI P2D1 VDD VSS psw_inv wn=0.5u wp=2u
XP2D2 P2D1 P2D2 VDD VSS psw_inv wn=2u   wp=6u  pl=0.2u
XP2D3 P2D2 GP2  VDD VSS psw_inv wn=6u   wp=24u

* P1 gate 0/VH: pull down to VSS, transmission-gate pull-up to VH
* (a PMOS alone from VH is too weak at slow, VH near 0.4 V)
XP1N  GP1 PONI VSS VSS sg13_lv_nmos w=6u  l=0.13u     ; off in idle, 2.3 nA/um at VH
XP1UP GP1 PONI VH  VDD sg13_lv_pmos w=20u l=0.13u
XP1UN GP1 PONB VH  VSS sg13_lv_nmos w=10u l=0.13u

* output devices, bodies on VOUT in one well. P2 holds VOUT/2 with its body
* on its source, which leaks 12 times more than P1 with 0.65 V of body
* bias: P2 at L 0.3 um, 400 um, 0.15 uA at fast; P1 at 0.2 um, 600 um,
* 18 nA at fast; together 20 ohm at tt, 36 ohm at slow (budget 25 at tt)
XMP1  LX  GP1 MID  VOUT sg13_lv_pmos w=600u l=0.2u ng=60
XMP2  MID GP2 VOUT VOUT sg13_lv_pmos w=400u l=0.3u ng=40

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
