# meas: ASCII raw file cut inside its last number

A binary raw file that loses its tail is caught by its size, but an ASCII file
cut in the middle of its last value still holds the declared number of tokens.
The cut number (for example `1.50` left of `1.500000000000000e-06`) parsed as a
valid, wrong value, so a truncated record read without error.

Cause: the reader counted tokens and never looked at how the section ended.

Fix: ngspice ends every ASCII value line with a newline, so the reader now
fails a values section that does not end in one. The test that cuts the last
20 bytes of each format covers it.
