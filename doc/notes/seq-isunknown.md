# seq: Icarus $isunknown on a concatenation

The reset test first counted every sample as unknown although the printed
outputs were plain 0 and 1. Icarus Verilog 13 returns 1 from $isunknown
when its argument is a concatenation, for any value (a single signal is
judged right).

Fix: tb/seq_reset_tb.sv tests the reduction XOR of the outputs against
1'bx with ===, which is x for any x or z bit and needs no system function.
