=================================================
Detector trip 3% of cut-off above the -3 dB level
=================================================

The first detector tripped with the output 0.83 dB above the -3 dB level of
the filter, +3.1% of cut-off (``detector_trip`` deck run by hand, tt, code 9,
schematic, with sweeps of 1 us). The chain had stopped at code 8 (258.9 MHz)
where code 9 lies at 250 MHz.

Cause. The divider taps k = 0.636 of the pins, which is 0.9/sqrt(2). The
gain from the pins to the ssf_p outputs is 0.797 (-1.97 dB at 1 MHz, same
run), so the reference sat 0.96 dB above the -3 dB level at 250 MHz, or
3.6% of cut-off at 0.27 dB per percent. The two rectifier paths took back
0.13 dB, and the test-mode load of the detector added 0.01 dB.

Fix. The divider string was set to k = 0.575 from the measured gain, with
the resistors 2 um wide for matching. The trip now reads -0.14% at tt
(``signoff sim`` of ``detector_trip``, tt, schematic), and the chain finds
code 9 at 249.8 MHz (``signoff sim`` of ``chain``, tt, schematic). The
compression of the trim tone is not part of this figure. It moves the
trimmed cut-off up by about 1% on its own.
