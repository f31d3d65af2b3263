* zcs_delay_sch.sp -- zcs_delay.sp's run on the core's schematics
* The same board and run as benches/zcs_delay.sp, with the schematics of psw,
* hdiv, zcs and iref in place of the drawn core: the rows that design review
* F3 sets on the schematic, and the planted circuit faults aimed at them.
.include $ROOT/ip/core.spice
.include $ROOT/benches/zcs_delay.inc
.end
