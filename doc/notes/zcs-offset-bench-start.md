# zcs_offset: samples whose trip point lay above the ramp's start

**Seen.** zcs_offset at slow, 30 samples (signoff sim, schematic, early-trip
resistor 4/3.4 um): sigma 0.74 mV, trip points 12.3 to 14.9 mV. Two samples
(19 and 28) read 14.92 mV and tripped 137 ns after PON rose, 1.4 us before
the ramp started.

**Cause.** The bench held LX 15 mV above VOUT before ramping it down, and
the slow corner's designed lead is about 12 mV. A sample whose trip point
lay above 15 mV never saw LX above it, so the trip was never armed and the
timeout reset PON at the starting level, which the deck then read as the
trip point. The spread was clipped from above and the sigma read low.

**Fix.** LX starts 30 mV above VOUT, and the trip time is measured from the
ramp's start (14 us) only, so a sample tripped before the ramp fails its
run instead of giving a figure.
