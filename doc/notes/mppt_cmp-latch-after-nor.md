# mppt_cmp: output stage resting between the rails with equal inputs at fast

**Seen.** The first latched output stage switched its extra load current into
out2 from CMP, after the output NOR. With VIN = VHOLD = 0 at fast, out2 rested
at 0.256 V, CMP read high, and the comparator drew 329 nA where 150 nA was
expected (signoff sim mppt_offset --corner fast, pass with equal inputs,
schematic; the rows met only because CMP sat near the rail and the bound is 640
nA). At tt the same inputs left CMP at the rail.

**Cause.** The loop only closed once out2 passed the NOR's threshold, about
VDD/2. With the inputs within a fraction of a mV of the trip point the second
stage balances (xn3's current equal to its load) with out2 below that
threshold, where nothing feeds back, and the NOR's NMOS with 0.26 V on its gate
conducts against its PMOS.

**Fix.** out2 drives only an inverter whose supply is a 0.5 x IBM PMOS source
(xis, xi_p, xi_n); its output out2b switches the extra load current (xph2), so
the loop has gain wherever that inverter does, and out2b always ends at a rail.
Any current through the inverter passes its source, so it is bounded whatever
out2 does. CMP is taken from out2b through one more inverter and the NOR. With
equal inputs the supply is now 119 to 182 nA and CMP within 0.001 % of a rail
at tt, slow and fast (signoff sim mppt_offset --corner tt,slow,fast, schematic).
