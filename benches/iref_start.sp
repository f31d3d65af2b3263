* ============================================================================
* iref_start.sp -- iref start-up from MEN, output currents, off current
* ============================================================================
* MEN rises at 10 us, falls at 60 us and rises again at 80 us, through 1 kohm
* with 2 ns edges. Each output drives the input device of the block it
* biases. Start-up is the time from the second MEN rise until IBZ, IBM and
* VLOW all stay within 10 % of their values at 125-130 us.

.option method=gear reltol=1e-4

* supply and enable
vdd    vdd    0      {vdd}
vmen   meng   0      pwl(0 0  10u 0  10.002u {vdd}  60u {vdd}  60.002u 0
+                        80u 0  80.002u {vdd})
rmen   meng   men    1k

* device
xdut   men    vdd    0      ibz    ibm    ibl    iref

* loads: zcs bias diode, mppt_cmp bias diode, guard resistor of foc_sh
vz     ibz    nz     0
xlz    nz     nz     0      0      sg13_lv_nmos w=2u l=2u
vm     nm     ibm    0
xlm    nm     nm     vdd    vdd    sg13_lv_pmos w=2u l=1u
vl     ibl    nl     0
xrl    nl     0      0      rhigh  w=0.5u l=25u b=9

.save v(men) v(ibl) i(vz) i(vm) i(vl) i(vdd)

.control
set num_threads=1
tran 10n 130u

* final values and off current
meas tran ibz_end  avg i(vz)   from=125u to=130u
meas tran ibm_end  avg i(vm)   from=125u to=130u
meas tran vlow_end avg v(ibl)  from=125u to=130u
meas tran ibl_end  avg i(vl)   from=125u to=130u
meas tran idd_end  avg i(vdd)  from=125u to=130u
meas tran idd_off  avg i(vdd)  from=70u  to=80u

* start-up: last sample outside the 10 % band of any output
let dz   = abs(i(vz)/ibz_end - 1)
let dm   = abs(i(vm)/ibm_end - 1)
let dl   = abs(v(ibl)/vlow_end - 1)
let dzm  = (dz + dm + abs(dz - dm))/2
let dev  = (dzm + dl + abs(dzm - dl))/2
let tv   = time
let k    = length(tv) - 1
let last = 80.002u
while k gt 0
  if tv[k] le 80.002u
    break
  end
  if dev[k] gt 0.1
    let last = tv[k]
    break
  end
  let k = k - 1
end

let start_us = (last - 80.002u)*1e6
let ibz_na   = ibz_end*1e9
let ibm_na   = ibm_end*1e9
let vlow_mv  = vlow_end*1e3
let ioff_na  = -idd_off*1e9
let iown_na  = (-idd_end - ibz_end - ibm_end - ibl_end)*1e9
echo "start_us = $&start_us"
echo "ibz_na = $&ibz_na"
echo "ibm_na = $&ibm_na"
echo "vlow_mv = $&vlow_mv"
echo "ioff_na = $&ioff_na"
echo "iown_na = $&iown_na"
.endc

.end
