# mppt_cmp: input pair shape, hold drift and offset spread

**Seen.** To keep the input pair saturated at fast above a 3/20 um mirror, the
pair was first drawn at 4/8 um (32 um2, W/L 0.5). The hold drift at fast rose
to 3.09 mV against 3 mV (scratch run of the hold deck at fast, comparator on
iref, schematic), and 14 of the 30 fixed-seed samples at tt gave an offset
sigma of 1.02 mV (signoff sim mppt_offset --samples 30, stopped after 14;
schematic).

**Cause.** At W/L 0.5 the pair runs in moderate inversion: its VSG is about
55 mV higher than at W/L 2, which raises the gate current into VHOLD of the
same area, and its gm per current is lower, so the mirror's mismatch counts for
more at the input.

**Fix.** 8/4 um in two fingers (32 um2, W/L 2). At fast the pair's tail then
sits about 0.12 V above the mirror's 3/20 um diode, enough to keep both in
saturation. Hold drift 1.79 mV at fast (signoff sim hold --corner fast,
schematic).
