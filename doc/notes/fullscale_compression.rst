=========================================================
Full-scale tones in the upper passband compress the SSFs
=========================================================

A 200 MHz tone sized for 0.3 Vppd at the output loses 4.28 dB at tt, 19.3 dB
at ss_cold and 1.29 dB at ff_hot against the small-signal gain
(``fullscale`` bench, code 8, schematic, signoff sim at each corner, after
the code law was centred). The project row allows 1 dB.

Cause. Near the cut-off every SSF device carries the signal current of the
section's capacitors, about omega C v, and C is set by gm/C = omega0, so
the peak current over the bias is about (omega/omega0) (gm/Id) v. At 200
MHz the follower M1 of ssf_n sees nearly the whole input swing (0.128 V
peak a side) across its gate and source, because its output lags, and its
current swings from 6 uA to 600 uA about a 206 uA bias. M1 and M2 of ssf_p
are cut off in the same way on the other half cycle. All of them run at a
gm/Id near 15 S/A, while about 9 S/A would be needed at tt (and less at
ss_cold, where the bias current is lower), which means about 1.7 times the
section currents at the same gm, about 6.3 mW at tt against the 6 mW limit.

Attempts. Each was a change in a copy of the project, measured with the
``fullscale`` and ``power`` benches (signoff sim, schematic); none was
kept.

+---+-----------------------------------------------+------------+----------+----------+
| # | Change                                        | tt         | ss_cold  | Power tt |
+===+===============================================+============+==========+==========+
| 1 | Class-AB push in ssf_p: a PMOS (40 um, 0.13   | 3.74 dB    | 19.2 dB  | 4.61 mW  |
|   | um) from vdd to each output, its gate         |            |          |          |
|   | AC-coupled from X (200 fF MIM) and biased     |            |          |          |
|   | from vbp through 100 kohm                     |            |          |          |
+---+-----------------------------------------------+------------+----------+----------+
| 2 | As 1, and the ssf_n followers at twice the    | 2.17 dB    | 12.7 dB  | 4.79 mW  |
|   | current at the same gm (M1 15 um, 160 units   |            |          |          |
|   | of M3, 400 units of M4)                       |            |          |          |
+---+-----------------------------------------------+------------+----------+----------+
| 3 | As 2, with the ssf_p followers at 1.5 times   | 1.46 dB    | 10.3 dB  | 5.10 mW  |
|   | the current and the push device doubled       |            |          |          |
+---+-----------------------------------------------+------------+----------+----------+

Attempt 2 lowers the ssf_n output common mode from 0.345 V to 0.229 V at tt
(op, schematic), which leaves the sinks M4 no headroom at ss_cold, and
attempts 1 to 3 move Q so that the ripple at code 8 rose to 0.77 to 1.11 dB
before any retuning. The push device of attempt 1 also carries a quiescent
current set through a 0.13 um PMOS from vbp, which follows the supply.

Result. The row stays missed and listed, at 4.28 dB (tt) with the design
as it is. Meeting it within 6 mW needs class-AB operation of both sections
(for example complementary SSF cells), which is a change of architecture.
