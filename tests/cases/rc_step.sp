RC step response for the raw file reader
* ==============================================================================
* rc_step.sp -- RC step response for the raw file reader
* ==============================================================================
v1   in  0   pulse(0 1 100n 1n 1n 10u 20u)
r1   in  out 1k
c1   out 0   1n

.control
set num_threads=1
tran 10n 5u
let vout = v(out)
let iout = -i(v1)
let idd  = 2*i(v1)
write rc_binary.raw vout iout idd v(in)
set filetype=ascii
write rc_ascii.raw vout iout idd v(in)
.endc
.end
