* ============================================================================
* core.spice -- drawn core: output switch, midpoint divider, zcs, iref (layout/core.py)
* ============================================================================

.subckt core LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP MEN IBM IBL
XPSW  LX VOUT VH VDD VSS PON NG DAMP              psw
XZCS  LX VOUT VDD VSS NG NOFF CLK RST_N PON DAMP IBZ zcs
XIREF MEN VDD VSS IBZ IBM IBL                     iref
XHDIV VDD VH VSS CLK                              hdiv
.ends core
