* ============================================================================
* seq_tran.sp -- sequencer netlist over one pause and its run
* ============================================================================

* ---- supply, clock, reset, comparator ----
Vdd     vdd      0  {vdd}
Vclk    clk_src  0  PULSE(0 {vdd} 0.5u 2n 2n 998n 2u)
Rclk    clk_src  clk    1k
Vrst    rst_src  0  PWL(0 0 4u 0 4.0005u {vdd/4} 4.001u {vdd/2} 4.0015u {3*vdd/4}
+                    4.002u {vdd} 4.003u {vdd} 4.004u {vdd})
Rrst    rst_src  rst_n  1k
* CMP edges fall in the middle of a CLK-high half; low through the guard
Vcmp    cmp_src  0  PULSE(0 {vdd} 7u 2n 2n 6u 14u)
Rcmp    cmp_src  cmp    1k

* ---- device ----
Xseq    clk rst_n cmp fire div_en sample guard men vdd 0 seq

* ---- loads ----
Cfire   fire     0  20f
Cdiv    div_en   0  20f
Csample sample   0  20f
Cguard  guard    0  20f
Cmen    men      0  20f

* ---- step control ----
* Long steps into a CLK or CMP edge can stall Newton in the kit's cells
* ('timestep too small'). These dummy sources only add breakpoints, so the
* solver enters each edge with steps of 0.5 ns to 2 ns.
Vstep_clk  step_clk  0  PWL(0 0 0.5u 0 0.5005u 0 0.501u 0 0.5015u 0 0.502u 0 0.503u 0
+                        0.504u 0 0.506u 0 0.508u 0 1.5u 0 1.5005u 0 1.501u 0 1.5015u 0
+                        1.502u 0 1.503u 0 1.504u 0 1.506u 0 1.508u 0 2u 0) r=0
Rstep_clk  step_clk  0  1k
Vstep_cmp  step_cmp  0  PWL(0 0 7u 0 7.0005u 0 7.001u 0 7.0015u 0 7.002u 0 7.003u 0 7.004u 0
+                        13u 0 13.0005u 0 13.001u 0 13.0015u 0 13.002u 0 13.003u 0 13.004u 0
+                        14u 0) r=0
Rstep_cmp  step_cmp  0  1k

* The logic is still between edges, so the step may grow to 1u there
.tran 20n 400u 0 1u

.control
set num_threads=1
save v(vdd) v(clk) v(cmp) v(fire) v(div_en) v(sample) v(guard) v(men) i(vdd)
run
rusage time
rusage tranpoints

* ---- supply current ----
* Periods 2 to 54 clock the prescaler alone, as in a skipped run
meas tran idd_avg  avg i(vdd) from=7.5u to=399.5u
meas tran idle_avg avg i(vdd) from=7.5u to=113.5u
let idd_ua  = -idd_avg*1e6
let idle_ua = -idle_avg*1e6

* ---- period by period ----
* Period n ends at the CLK fall at 5.5u+2u*n; outputs are read in its high half
let half = v(vdd)[0]/2
let periods = 197
let fire_pulses = 0
let fire_errors = 0
let sample_errors = 0
let guard_errors = 0
let div_en_errors = 0
let men_errors = 0
let passed = 0
let n = 0
while n lt periods
  let t_read = 5u + 2u*n
  let t_cmp  = 3.4u + 2u*n
  meas tran v_fire   find v(fire)   at=$&t_read
  meas tran v_div    find v(div_en) at=$&t_read
  meas tran v_sample find v(sample) at=$&t_read
  meas tran v_guard  find v(guard)  at=$&t_read
  meas tran v_men    find v(men)    at=$&t_read
  meas tran v_cmp    find v(cmp)    at=$&t_cmp
  let fire_is   = v_fire gt half
  let cmp_was   = v_cmp gt half
  let in_pause  = n le 63
  let in_sample = (n ge 56) and (n le 62)
  let is_guard  = n eq 63
  if n eq 64
    let passed = 1 - cmp_was
  end
  let fire_want = (n ge 65) and passed and cmp_was
  let men_want  = in_pause or ((n ge 64) and passed)
  let fire_pulses   = fire_pulses + fire_is
  let fire_errors   = fire_errors + (fire_is ne fire_want)
  let sample_errors = sample_errors + ((v_sample gt half) ne in_sample)
  let guard_errors  = guard_errors + ((v_guard gt half) ne is_guard)
  let div_en_errors = div_en_errors + ((v_div gt half) ne in_pause)
  let men_errors    = men_errors + ((v_men gt half) ne men_want)
  let n = n + 1
end
let sample_ok = (sample_errors eq 0) and (guard_errors eq 0) and (div_en_errors eq 0)

echo "fire_pulses = $&fire_pulses"
echo "fire_errors = $&fire_errors"
echo "sample_ok = $&sample_ok"
echo "men_errors = $&men_errors"
echo "guard_passed = $&passed"
echo "idd_ua = $&idd_ua"
echo "idle_ua = $&idle_ua"
.endc

.end
