* zcs_delay.sp -- zero-crossing delay, arming and N-P overlap from N on
* The core drawn and extracted (signoff/reuboost.toml lists it for this bench).
.include $ROOT/benches/zcs_delay.inc
.end
