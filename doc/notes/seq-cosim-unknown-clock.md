# seq: co-simulated sequencer clocked twice per edge

With the input bridge's thresholds at 0.3 and 0.7 of VDD, seq_tran on the
co-simulated netlist fired no pulse and DIV_EN stayed high at every corner.
The adc_bridge reports x while a pin lies between its thresholds, so each
2 ns CLK edge reached Icarus as 0, x, 1. A 0 to x step and an x to 1 step
are both rising edges in Verilog, so every flop was clocked twice per CLK
edge and the count ran at double rate through x states.

Fix: rtl/seq_cosim.sv keeps each pin's last known level while the bridge
reports x, as a Schmitt input would. seq_tran then passes at tt, slow and
fast (57 pulses, no errors).
