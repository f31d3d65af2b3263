* ============================================================================
* lsw.spice -- low-side power switch, driver and damper
* ============================================================================

.subckt lsw_inv A Y VDD VSS wn=0.3u wp=0.6u nl=0.13u pl=0.13u
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l={pl}
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l={nl}
.ends lsw_inv

* NGB = not (CLK and FIRE and PONB)
.subckt lsw_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A n1  VSS sg13_lv_nmos w=0.9u l=0.13u
XMNB n1 B n2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMNC n2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends lsw_nand3

.subckt lsw LX VIN VDD VSS CLK FIRE PON DAMP NG NOFF

* gate command
XPONB PON  PONB VDD VSS lsw_inv
XCMD  CLK FIRE PONB NGB VDD VSS lsw_nand3
XNG   NGB  NG   VDD VSS lsw_inv wn=0.6u wp=1.2u pl=0.2u

* tapered driver: about 0.3 ns into the 1 pF gate. Of the devices that are
* off while N is off, the PMOS are long and the NMOS short: at 1.3 V, 85 C
* an off PMOS leaks 3.2 / 0.73 / 0.40 nA per um at L 0.13 / 0.2 / 0.3 um,
* an off NMOS 3.7 / 11 / 20 nA per um.
XDRV1 NG   DRV1 VDD VSS lsw_inv wn=0.6u wp=1.2u
XDRV2 DRV1 DRV2 VDD VSS lsw_inv wn=1u   wp=3u   pl=0.2u
XDRV3 DRV2 DRV3 VDD VSS lsw_inv wn=2u   wp=6u
XDRV4 DRV3 GN   VDD VSS lsw_inv wn=12u  wp=24u  pl=0.3u

* N switch: 640 um for about 1 ohm at tt, 1.1 V (711 ohm um measured)
XMSW  LX GN VSS VSS sg13_lv_nmos w=640u l=0.13u ng=64
XCGN  GN VSS cparasitic c=60f

* gate sense: trips near 0.3 V so P closes only once N is off
XSNP  NOFFB GN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XSNN  NOFFB GN VSS VSS sg13_lv_nmos w=1u    l=0.13u
XNOF1 NOFFB NOFF1 VDD VSS lsw_inv
XNOF2 NOFF1 NOFF  VDD VSS lsw_inv

* damper LX to VIN: R near sqrt(L/C_LX)/2 for about 4 pF on LX. Kept this
* weak: at 0.7 kohm the current left at the opening decays over L/R and the
* reverse charge rose by half (doc/notes/zcs-damper-strength.md)
XMDMP LX DAMP DR VSS sg13_lv_nmos w=4u l=0.13u
XRDMP DR VIN VSS rhigh w=1u l=1u b=0
.ends lsw
