==================================================
Two-tone IM3 near 0.75 of the cut-off above -30 dBc
==================================================

Two tones of 0.15 Vppd each at the output, at 180 and 190 MHz, give an
upper product (200 MHz) of -28.8 dBc at tt and -23.5 dBc at ss_cold
(``im3_upper`` bench, at the code that a trim at 27 C and 1.2 V finds,
schematic, signoff sim on the design as built). The project row asks for
-30 dBc at every corner. The lower product is 5 to 7 dB smaller, because the
upper one falls where the response peaks.

Cause. Near the cut-off, node X of ssf_p carries the C1 current and swings
by about 0.2 V a side (0.19 to 0.69 V at 200 MHz, tt). The push devices M7
and the shunt M2 share the C2 current as a class-AB pair, and the current
they rectify lifts the mean of X by 33 mV at tt and 73 mV at 85 C and
1.08 V, so the follower M1 reaches triode at the peaks (transient runs of the
review of the class-AB change). In single-tone runs at 200 MHz the ssf_n
section gives less than a quarter of the chain's compression at every
corner (section outputs of the fullscale tone, copy of the project).

Attempts. Each was measured with the ``im3_upper`` bench (signoff sim,
schematic); none reaches the row at every corner.

+---+-------------------------------------------------------+-----------+-----------+
| # | Change                                                | tt        | ss_cold   |
+===+=======================================================+===========+===========+
| 1 | Class-AB sections as first merged, with the cascode   | -25.8 dBc | not run   |
|   | under the ssf_p follower                              |           |           |
+---+-------------------------------------------------------+-----------+-----------+
| 2 | As 1, with the gate resistors of M3 and M4 in ssf_n   | -27.6 dBc | not run   |
|   | halved                                                |           |           |
+---+-------------------------------------------------------+-----------+-----------+
| 3 | ssf_p follower drain straight to X, cascoded X sink,  | -28.8 dBc | -23.5 dBc |
|   | push coupling of 0.39 pF, arrays retuned (as built)   |           |           |
+---+-------------------------------------------------------+-----------+-----------+
| 4 | As 3, with the push coupling at 0.6 pF and the arrays | -29.4 dBc | -22.0 dBc |
|   | retuned                                               |           |           |
+---+-------------------------------------------------------+-----------+-----------+

Attempt 4 also raised the wake at ss_cold from 109 to 140 ns and the
compression at ss_cold from 0.94 to 1.08 dB, so it was not kept.

Result. im3_upper stays missed and listed. The next step is a bias of the
push devices from a loop that senses their mean current, in place of the
fixed replica, so that the mean of X stays put under signal, and more drain
room for the follower.
