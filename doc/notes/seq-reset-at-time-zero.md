# seq: reset held from time zero never reached the flops

In the first self-checking run every output was x for the whole run. The
testbench declared RST_N with the initial value 0, which gives no negedge
event, so the asynchronous resets (always_ff on negedge RST_N) never ran.
A real part sees its reset pin fall or start low with power, so this was a
testbench fault, not a design one.

Fix: tb/seq_tb.sv starts RST_N high and pulls it low after half a clock
period; tb/seq_reset_tb.sv starts it at x and then drives 0, so both see an
edge.
