=============================================
Trim tone compressed by 0.21 dB at 250 MHz
=============================================

The chain bench (signoff sim, tt, schematic) read a 250 MHz gain in the trim
transient 0.21 dB below the test-mode AC gain at the same code, against the
0.2 dB allowed.

Cause. With the attenuator at 0.25 of the tester tone, the sections still
compressed the tone: 0.08 dB in ssf_n and 0.10 dB more in ssf_p, both third
order (a tenth of the amplitude gave no loss).

Fix. The attenuator resistors were shortened from 38 ohm to 25 ohm, which
takes the tone at the pins to 0.22 of the source. The trim gain now agrees
with the AC gain within 0.17 dB at tt (same bench), and the detector step
for 0.5 dB fell from 2.48 mV to 1.98 mV (detector bench, tt, schematic, with
its stand-in tone rescaled to the new ratio).
