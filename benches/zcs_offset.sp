* ============================================================================
* zcs_offset.sp -- trip point of the zero-current comparator
* ============================================================================
* zcs with its bias from iref, LX ramped slowly down through VOUT after the
* output switch latch is set. The trip point is LX - VOUT when PON falls.
* MEN rises at 0; NG is high from 12 to 12.5 us with NOFF high, so PON sets
* and the comparator wakes as NG falls. LX is held at 0 until then and rises
* to 30 mV above VOUT in 2 ns, as the power stage lifts it; from 14 us it
* falls at 1 mV/us, so the comparator's lag of a few ns moves the trip by
* 0.01 mV. The trip point holds the designed early-trip offset (about 12 mV
* at slow, 8.5 mV at tt, 5.5 mV at fast); its spread over samples is the
* random offset. LX starts well above every sample's trip point: a sample
* that never sees LX above it is tripped by the timeout before the ramp
* starts, and its trip is then not measured (ttrip from 14 us fails) rather
* than read as the starting level. Steps are at most 2 ns: the trip at
* 1 mV/us moves X3 slowly and then flips the PON latch, which ngspice could
* not resolve from 10 ns steps.

.option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-16
* The stacked off devices in zcs leave nodes held by pA only, where ngspice
* stops on a timestep too small at 1 uV and 10 pA: 1 Tohm from every node,
* 10 uV and 100 pA (no current is read here)
.option rshunt=1e12 vntol=1e-5 abstol=1e-10

* supplies and the power stage's side of LX: 10 ohm, about R(P1+P2)
vout   vout   0      {vdd}
vdd    vdd    0      {vdd}
vlx    lxs    0      pwl(0 0 12.501u 0 12.503u {vdd+30m} 14u {vdd+30m} 54u {vdd-10m})
rlx    lxs    lx     10

* controls through 1 kohm, 2 ns edges
vmen   mens   0      pwl(0 0 0.1u 0 0.102u {vdd})
rmen   mens   men    1k
vrst   rsts   0      pwl(0 0 0.3u 0 0.302u {vdd})
rrst   rsts   rst_n  1k
vng    ngs    0      pwl(0 0 12u 0 12.002u {vdd} 12.5u {vdd} 12.502u 0)
rng    ngs    ng     1k
vnoff  noffs  0      {vdd}
rnoff  noffs  noff   1k
vclk   clks   0      0
rclk   clks   clk    1k

* device: zcs biased by iref, as in the core
xiref  men    vdd    0      ibz    ibm    ibl    iref
vibm   ibm    0      0
vibl   ibl    0      0
xdut   lx vout vdd 0 ng noff clk rst_n pon damp ibz zcs

* loads: the output switch's phase buffer and the damper gate
xcpon  pon    0      cparasitic c=10f
xcdmp  damp   0      cparasitic c=6f

.save v(pon) v(lx) v(vout) v(vdd)

.control
set num_threads=1
* the run ends where PON has fallen below 40 mV on the ramp (5 % of VDD at
* 0.8 V): the trip is all it reads
stop when time > 14u when v(pon) < 0.04
tran 10n 55u 0 2n
let half = v(vdd)[0]/2
meas tran tset  when v(pon)=$&half rise=1
meas tran ttrip when v(pon)=$&half fall=1 from=14u
meas tran vtrip find v(lx) at=ttrip
meas tran vref  find v(vout) at=ttrip
let vos_mv = (vtrip - vref)*1e3
let set_us = tset*1e6
echo "vos_mv = $&vos_mv"
echo "set_us = $&set_us"
.endc

.end
