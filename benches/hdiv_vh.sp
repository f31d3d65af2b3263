* ============================================================================
* hdiv_vh.sp -- hdiv start-up, idle error, pulsed load and supply power
* ============================================================================
* Start-up from VH = 0, idle from 40 us, then 2 pC pulses every 2.7 us drawn
* from VH (80-140 us) and pushed into VH (140-200 us).
* ============================================================================

.option method=gear reltol=1e-4

* supply and clock
vdd    vdd   0     {vdd}
vclk   clkg  0     pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk   clkg  clk   1k

* device
xdut   vdd   vh    0    clk   hdiv

* power-stage load: 40 uA for 50 ns = 2 pC per pulse
isink  vh    0     pulse(0 40u 80.3u 2n 2n 48n 2.7u 22)
isrc   0     vh    pulse(0 40u 140.3u 2n 2n 48n 2.7u 22)

.ic v(vh)=0
.save v(vh) v(vdd) i(vdd)

.control
set num_threads=1
tran 2n 200u
meas tran idle_max  max v(vh) from=40u  to=80u
meas tran idle_min  min v(vh) from=40u  to=80u
meas tran load_max  max v(vh) from=80u  to=200u
meas tran load_min  min v(vh) from=80u  to=200u
meas tran vh_sink   avg v(vh) from=100u to=140u
meas tran vh_src    avg v(vh) from=160u to=200u
meas tran vdd_avg   avg v(vdd) from=40u to=80u
meas tran idd_avg   avg i(vdd) from=40u to=80u
let vhalf           = vdd_avg/2
let idle_high       = abs(idle_max - vhalf)
let idle_low        = abs(idle_min - vhalf)
let load_high       = abs(load_max - vhalf)
let load_low        = abs(load_min - vhalf)
let idle_dev        = (idle_high + idle_low + abs(idle_high - idle_low))/2
let load_dev        = (load_high + load_low + abs(load_high - load_low))/2
let worst_dev       = (idle_dev + load_dev + abs(idle_dev - load_dev))/2
let idle_err        = idle_dev/vhalf*100
let pidle           = -vdd_avg*idd_avg
let vh_err_pct      = worst_dev/vhalf*100
let vh_idle_err_pct = idle_err
let phdiv_uw        = pidle*1e6
let vh_sink_mv      = vh_sink*1e3
let vh_src_mv       = vh_src*1e3
echo "vh_err_pct = $&vh_err_pct"
echo "vh_idle_err_pct = $&vh_idle_err_pct"
echo "phdiv_uw = $&phdiv_uw"
echo "vh_sink_mv = $&vh_sink_mv"
echo "vh_src_mv = $&vh_src_mv"
.endc

.end
