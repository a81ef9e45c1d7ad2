================================================
Level shift of ssf_p out of room at 85 C, 1.08 V
================================================

A part trimmed at 27 C and 1.2 V on ss transistors with bcs passives, then
run at 85 C and 1.08 V, held code 7 with a cut-off of 200.6 MHz against 225
to 275 MHz and a ripple of 2.67 dB against 1 dB, and its HD3 read -26.9 dBc
(chain bench at that crossing, ``signoff sim`` of the crossing
configuration, schematic with ssf_n extracted). The crossing runs had put ss
with bcs passives at -40 C only.

Cause. The gate of the shunt M2 of ssf_p is also the drain of the shift
source M9. M2 was 3 um wide and carried 502 uA there, and it needed a Vgs of
1.030 V, so M9 had 50 mV across it against a vdsat of 163 mV. The shift
through R2 collapsed, X rose to 0.708 V, and the follower M1 kept 153 mV of
Vsd against a vdsat of 259 mV. M9 was also below saturation at 85 C and
1.08 V on tt with bcs passives (X at 0.545 V), on ss with wcs passives and
on ff with bcs passives (operating point at code 8, scratch deck at ten
corners, schematic).

Attempts. Each was measured on the operating point at ten corners and on
the fitted sections at tt (scratch benches, schematic with ssf_n
extracted), then the last one on the chain.

+---+------------------------------------------------+-----------------------------------------------+
| # | Change                                         | Result                                        |
+===+================================================+===============================================+
| 1 | M2 widened to 6 um, shift unchanged            | Vgs of M2 fell by 0.18 V at tt and 0.23 V at  |
|   |                                                | the failing case, but X fell to 0.15 to 0.31  |
|   |                                                | V and the cascode sinks M3 left saturation at |
|   |                                                | every corner                                  |
+---+------------------------------------------------+-----------------------------------------------+
| 2 | As 1, R2 cut from 59 to 36 kohm                | X at 0.39 V at tt and ff_hot, where M3 kept   |
|   |                                                | only 34 mV; ssf_p f0 7% high, Q 1.64 for 1.59 |
|   |                                                | at code 0                                     |
+---+------------------------------------------------+-----------------------------------------------+
| 3 | As 1, R2 at 31 kohm, C2 scaled by 1.15         | Every device saturated at every corner but    |
|   |                                                | M3 on ff with wcs passives at 1.32 V (-29 mV, |
|   |                                                | -45 mV before); Q rose to 1.69, because C2    |
|   |                                                | raises Q here                                 |
+---+------------------------------------------------+-----------------------------------------------+
| 4 | As 3, C1 scaled by 1.085 and C2 by 1.10 from   | f0 of ssf_p within 2% of before, Q within 4%, |
|   | the original, CZ from 126 to 157 fF            | fz within 0.2%, at codes 0, 8 and 15 (tt)     |
+---+------------------------------------------------+-----------------------------------------------+

Fix. Attempt 4 is built. M2 keeps its Vgs at or below 0.80 V at 85 C and
1.08 V, M9 keeps 0.12 V of margin at the failing case, and X lies between
0.38 V and 0.52 V over the ten corners. At the failing case the chain holds
code 8, 243.7 MHz and a ripple of 0.42 dB (chain bench, ``signoff run`` of
the crossing configuration, which keeps the case as rows). At the locked
corners every row that was met stays met, and the compression at 200 MHz
fell to 0.52 dB (tt), 0.95 dB (ss_cold) and 0.55 dB (ff_hot), so that row is
now met (``signoff run`` of the maulband configuration). The cause of that
fall was not separated.

Residue. At the failing case HD3 is -38.3 dBc against -40 dBc. ssf_n alone
gives -44.1 dBc at its output there, and the push devices M7 of ssf_p keep
49 mV of margin at rest against a swing of about 95 mV a side (scratch runs,
code 8). Its drift from 27 C and 1.2 V is -4.8%, and the 200 MHz
compression is 1.67 dB. These stay listed.
