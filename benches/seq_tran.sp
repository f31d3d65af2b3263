* seq_tran.sp -- sequencer cells through the guard into both runs
* ----------------------------------------------------------------------------
* Two copies of the cell netlist share the bench clock and reset, each on
* its own supply with a charge meter, and start in period 59 of the pause
* from flop states that benches/seq_preset.py took from the gate-level
* netlist. xfail sees CMP high through GUARD and skips the run; xpass sees it
* low and passes. In xpass CMP rises in period 65 and falls in 68, so FIRE is
* high in 66-68: with xfail at the same count each CMP edge, FIRE edge and
* period of FIRE high shows apart.
* CLK falls at 2k us and starts period 59+k.
* ----------------------------------------------------------------------------
.include $ROOT/build/seq/seq_preset.inc
.option reltol=1e-3 klu

* ---- supplies, one a copy ----
Vfail    vdd_fail  0  {vdd}
Vpass    vdd_pass  0  {vdd}

* ---- charge meters: v(q) in volts is the copy's charge in nC ----
Ffail    0  q_fail  Vfail  -1
Fpass    0  q_pass  Vpass  -1
Cfail    q_fail  0  1n
Cpass    q_pass  0  1n
Rfail    q_fail  0  1e12
Rpass    q_pass  0  1e12
.ic v(q_fail)=0 v(q_pass)=0

* ---- clock as the whole-circuit benches, reset released ----
Vclk     clk_src  0  pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk     clk_src  clk    1k
Vrst     rst_src  0  {vdd}
Rrst     rst_src  rst_n  1k

* ---- comparator, set 0.5 us after a CLK fall ----
Vcmp_fail  cmp_fail_src  0  pwl(0 {vdd} 10.5u {vdd} 10.502u 0)
Vcmp_pass  cmp_pass_src  0  pwl(0 0 12.5u 0 12.502u {vdd} 18.5u {vdd} 18.502u 0)
Rcmp_fail  cmp_fail_src  cmp_fail  1k
Rcmp_pass  cmp_pass_src  cmp_pass  1k

* ---- step control ----
* The kit cells' latches flip within a few hundred picoseconds of a clock
* edge, and a step across a flip can land on the wrong state. These corners
* force steps of 0.25 ns through the first 2 ns of every CLK edge.
Vsteps   steps  0  pwl(0 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0
+                      2.5n 0 3n 0 4n 0 6n 0 1000n 0) td=0.99995u r=0
Rsteps   steps  0  1meg

* ---- devices ----
Xfail  clk rst_n cmp_fail fire_fail div_en_fail sample_fail guard_fail men_fail
+      vdd_fail 0 seq_cells
Xpass  clk rst_n cmp_pass fire_pass div_en_pass sample_pass guard_pass men_pass
+      vdd_pass 0 seq_cells

* ---- loads: the inputs each pin drives ----
* FIRE: lsw's command gate. DIV_EN: foc_sh's enable switch. SAMPLE:
* the sample switch. GUARD: mppt_cmp's select. MEN: the 81 um2 start-up
* capacitor and the inverters and switches of iref and mppt_cmp.
.param cfire=8f cdiv=12f csample=4f cguard=6f cmen=140f
Cfire_fail    fire_fail    0  {cfire}
Cdiv_fail     div_en_fail  0  {cdiv}
Csample_fail  sample_fail  0  {csample}
Cguard_fail   guard_fail   0  {cguard}
Cmen_fail     men_fail     0  {cmen}
Cfire_pass    fire_pass    0  {cfire}
Cdiv_pass     div_en_pass  0  {cdiv}
Csample_pass  sample_pass  0  {csample}
Cguard_pass   guard_pass   0  {cguard}
Cmen_pass     men_pass     0  {cmen}

.control
set num_threads=1
save v(clk) v(vdd_fail) v(cmp_fail) v(cmp_pass) v(q_fail) v(q_pass)
+    v(fire_fail) v(div_en_fail) v(sample_fail) v(guard_fail) v(men_fail)
+    v(fire_pass) v(div_en_pass) v(sample_pass) v(guard_pass) v(men_pass)
tran 1n 23.9u 0 1u
let vdd = v(vdd_fail)
let q_fail = v(q_fail)*1e-9
let q_pass = v(q_pass)*1e-9
write seq.raw clk vdd q_fail q_pass v(cmp_fail) v(cmp_pass)
+     v(fire_fail) v(div_en_fail) v(sample_fail) v(guard_fail) v(men_fail)
+     v(fire_pass) v(div_en_pass) v(sample_pass) v(guard_pass) v(men_pass)
.endc
.end
