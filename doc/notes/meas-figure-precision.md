# meas: figures printed to six significant digits

The post scripts first printed every figure with six significant digits. A
controller power of 1.4666667 uW came out as 1.46667, a relative error of
2e-6, which was coarser than the tests' comparison with the known answer.

Cause: the print precision, not the measurement.

Fix: figures are printed positionally with eight significant digits, which
also avoids exponent notation for small values such as a reverse charge share.
