* ============================================================================
* seq_cosim.spice -- sequencer in Icarus, buffered onto the kit's cells
* ============================================================================
* @GENERATED@

.include @CELLS@

.subckt seq CLK RST_N CMP FIRE DIV_EN SAMPLE GUARD MEN VDD VSS

* ---- pins into the logic ----
Ain      [CLK RST_N CMP] [clk_d rst_n_d cmp_d] seq_threshold
.model   seq_threshold adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+        rise_delay=1n fall_delay=1n

* ---- logic ----
Alogic   [clk_d rst_n_d cmp_d] [fire_d div_en_d sample_d guard_d men_d] seq_logic
.model   seq_logic d_cosim simulation="ivlng" sim_args=["@IMAGE@"]

* ---- flop outputs, then the kit's buffers ----
* The bridge stands in for the flops' output stage only; the pins are
* driven by transistors. The buffers take their supply from a source of their
* own, not from VDD: benches/seq_tran.sp measures the cells' charge, output
* stages and loads included, and the measure scripts add it, so VDD's current
* would count them twice.
Aout     [fire_d div_en_d sample_d guard_d men_d]
+        [fire_q div_en_q sample_q guard_q men_q] seq_level
.model   seq_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

Vstage   vdd_stage VSS {vdd}
Xfire    FIRE    fire_q    vdd_stage VSS sg13g2_buf_1
Xdiv_en  DIV_EN  div_en_q  vdd_stage VSS sg13g2_buf_1
Xsample  SAMPLE  sample_q  vdd_stage VSS sg13g2_buf_1
Xguard   GUARD   guard_q   vdd_stage VSS sg13g2_buf_1
Xmen     MEN     men_q     vdd_stage VSS sg13g2_buf_1
.ends seq
