# mppt_cmp: gate current of the input pair into VHOLD

The VHOLD input (10/2 um PMOS) drew 97 pA of gate current at fast when biased
with 0.5 V across its oxide, and 7 pA in weak inversion with its well on VDD.
Either would move the held value by several mV in one hold.

Cause: thin-oxide gate tunnelling in the sg13_lv devices grows with the
gate-to-channel voltage, and the body effect of a well on VDD raises that voltage.

Fix: the pair runs in weak inversion with its well on its own tail. The gate
current is then 1.8 pA at fast. With 30 pF of hold capacitance the held value
drifts 1.7 mV in 8.2 ms at fast.
