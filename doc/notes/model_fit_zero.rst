=====================================
Model cut-off 1.7% high at code 8
=====================================

The first model bench fitted each section as k (s^2 + wz^2) / (s^2 + s w0/Q
+ w0^2), a notch on the frequency axis, from 10 MHz to 1.2 GHz. The model
read the cut-off 1.74% high at code 8 and its ripple at code 0 was 0.78 dB
against 0.35 dB on the transistors (model bench, tt, ssf_n extracted).

Cause. The zero of ssf_p is not on the axis. CZ is in parallel with the
follower's Cgs and the shunt's output conductance, so the notch reaches
only -25 dB near 1 GHz at code 0, and the fit bent Q and the low-frequency
gain to follow it. Its gain was 0.08 dB high at DC and 0.29 dB low at
250 MHz. A wider fit band also pulled Q down towards the followers' own
poles.

Fix. The numerator carries a damping term, k (s^2 + s wz dz + wz^2), with
dz fitted per section at codes 0 and 15 and linear in the code between, and
the fit band ends at 800 MHz. The ssf_p fit now lies within 0.01 dB of the
transistors up to 570 MHz, and the model's cut-off is within 0.65% at codes
0, 8 and 15 at every corner (model bench, all three corners, same design).

Blind spot. A cut-off comparison does not see every slip in the second
section. With the code bus of ssf_p reversed at the top level (bit 3
switching one unit), code 8 moves ssf_p's f0 from 228 to 308 MHz, but the
chain's -3 dB point moves only from 228.9 to 230.1 MHz, because the first
section sets the skirt. The ripple at code 8 shows it, 2.17 dB on the
transistors against 0.22 dB in the model (model bench, tt, scratch copy
with the reversed bus). The planted fault of the model therefore reverses
the bus of ssf_n, which moves the cut-off at code 8 by 11%, and the model's
ripple beside the transistors' is printed at codes 0, 8 and 15.
