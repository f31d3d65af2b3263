* ============================================================================
* reuboost.spice -- harvester boost controller, top level
* ============================================================================

.subckt reuboost VIN LX VOUT VDD VSS CLK RST_N

* power stage
XCORE LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP MEN IBM IBL  core
XLSW  LX VIN VDD VSS CLK FIRE PON DAMP NG NOFF                 lsw

* tracking loop
XFOC  VIN VHOLD VLOW DIV_EN SAMPLE VDD VSS IBL                 foc_sh
XCMP  VIN VLOW VHOLD GUARD MEN VDD VSS CMP IBM                 mppt_cmp
XSEQ  CLK RST_N CMP FIRE DIV_EN SAMPLE GUARD MEN VDD VSS seq

* wire loads
XCLX  LX   VSS cparasitic c=150f
XCVO  VOUT VSS cparasitic c=150f
XCVI  VIN  VSS cparasitic c=50f
XCCK  CLK  VSS cparasitic c=30f
.ends reuboost
