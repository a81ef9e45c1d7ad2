===========================================
Noise integrated to 224 MHz instead of 250
===========================================

The known-answer test of the noise bench (two 1 kohm resistors, 45.4 uVrms)
read 43.0 uVrms.

Cause. A decade sweep of 20 points a decade from 1 MHz has no point at 250
MHz, and ngspice integrates ``onoise_total`` only up to the last sweep
point, 223.9 MHz.

Fix. The noise sweep is linear, 250 points from 1 MHz to 250 MHz, so both
ends of the band are sweep points. The test now reads 45.43 uVrms.
