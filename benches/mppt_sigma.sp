* ============================================================================
* mppt_sigma.sp -- mppt_cmp's offset alone, for the mismatch samples
* ============================================================================
* The offset of benches/mppt_offset.sp's first pass, and nothing else: MEN
* rises at 5 us, VHOLD sits at 50 mV (the held level at Voc 0.1 V), and VIN
* ramps at the same 0.1 mV/us through it, here from 45 to 55 mV over 20 to
* 120 us in place of 40 to 60 mV over 20 to 220 us. voff_mv is VIN - VHOLD at
* CMP's rise through VDD/2, so it holds the comparator's delay times the slope
* (about 0.3 mV) as the first pass does. A sample whose trip falls outside
* +-5 mV finds no crossing: its measure fails, and so does the run.

.option method=gear reltol=1e-4

* supply and controls
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}
vmen   meng   0      pwl(0 0  5u 0  5.002u {vdd})
rmen   meng   men    1k
vgrd   guard  0      0
vlow   vlow   0      0.025

* inputs
vhold  vhold  0      0.05
vin    vin    0      pwl(0 0.045  20u 0.045  120u 0.055)

* device, its bias and its sequencer load
xref   men    vddr   0      ibz    ibm  ibl  iref
xdut   vin    vlow   vhold  guard  men  vdd  0  cmp  ibm  mppt_cmp
ccmp   cmp    0      5f

.save v(vdd) v(vin) v(vhold) v(cmp)

.control
set num_threads=1
tran 10n 125u
meas tran vdd_v  avg v(vdd)    from=1u to=5u
let vmid = vdd_v/2
meas tran t_lo   when v(cmp)=vmid rise=1 from=20u to=120u
meas tran vin_lo find v(vin)   at=t_lo
meas tran vh_lo  find v(vhold) at=t_lo
let voff_mv = (vin_lo - vh_lo)*1e3
echo "voff_mv = $&voff_mv"
.endc

.end
