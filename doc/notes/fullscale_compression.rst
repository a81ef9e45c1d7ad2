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

Result. The row stayed missed with the class-A design (4.28 dB at tt).
Meeting it within 6 mW needed class-AB operation of both sections, which was
the change of architecture below.

Class AB. Both sections were then made class AB (see the design review,
findings 46 and 47): ssf_n drives its X source M3 and its sinks M4 from the
signal through capacitors, and ssf_p has push devices M7 from vdd, their
gates AC-coupled from X, beside a level-shifted shunt. The tone now loses
0.63 dB at tt, 1.02 dB at ss_cold and 1.10 dB at ff_hot (``fullscale``
bench at the code a trim at 27 C and 1.2 V finds, sign-off run with ssf_n
extracted), at 4.66 mW.

Cause of the rest. In single-tone runs with the section outputs saved
(copy of the project, schematic), ssf_p gives about three quarters of the
loss at every corner. Its X swings by about 0.2 V a side, the class-AB pair
rectifies part of the C2 current and lifts the mean of X, and the follower
M1 reaches triode at the peaks.

Attempts on the class-AB design (``fullscale`` bench, signoff sim):

+---+-----------------------------------------------------+----------+----------+----------+----------------+
| # | Change                                              | tt       | ss_cold  | ff_hot   | Netlist        |
+===+=====================================================+==========+==========+==========+================+
| 4 | ssf_p follower drain straight to X, cascoded X      | 0.55 dB  | 1.17 dB  | 1.07 dB  | schematic      |
|   | sink, push coupling 0.39 pF                         |          |          |          |                |
+---+-----------------------------------------------------+----------+----------+----------+----------------+
| 5 | As 4, arrays retuned so that Q holds over the codes | not run  | 0.94 dB  | 1.07 dB  | schematic      |
+---+-----------------------------------------------------+----------+----------+----------+----------------+
| 6 | As 5, push coupling 0.6 pF, arrays retuned          | not run  | 1.08 dB  | 0.99 dB  | schematic      |
+---+-----------------------------------------------------+----------+----------+----------+----------------+
| 7 | As 5, with the ssf_n gate networks made faster for  | 0.63 dB  | 1.02 dB  | 1.10 dB  | ssf_n          |
|   | the step and the wake (as built)                    |          |          |          | extracted      |
+---+-----------------------------------------------------+----------+----------+----------+----------------+

Attempt 6 also raised the wake at ss_cold from 109 to 140 ns, so it was not
kept.

Met. With the arrays retuned for the drawn ssf_n (Q of ssf_p 1.58) and the
shunt M2 of ssf_p widened to 6 um for the headroom of its level shift (see
the failure note on that level shift), the tone loses 0.52 dB at tt, 0.95 dB
at ss_cold and 0.55 dB at ff_hot (``fullscale`` bench, sign-off run with
ssf_n extracted), and the row is met at every locked corner. At 85 C and
1.08 V on ss with bcs passives it loses 1.67 dB, which stays listed.
