=======================================================
Power-down current over the limit with the logic joined
=======================================================

With the trim logic joined as the kit's standard cells, the IP draws
3.02 uA in power-down at ff_hot against the 2 uA limit (``pd`` bench,
signoff sim, ff_hot, ssf_n extracted). The logic holds code 6 after its
reset and draws 1.38 uA of it, the analog part 1.64 uA, as before. At tt
the bench reads 0.070 uA (0.028 uA logic, 0.042 uA analog).

Logic. The gate netlist has 194 cells from the typical Liberty. The 32
flip-flops (``sg13g2_dfrbpq_1``) leak 20.9 nA each at ff_hot, 0.67 uA in
all, and the 162 gates 0.72 uA. At tt the simulated 27.8 nA agrees with the
30.1 nA that the typical Liberty's cell leakage gives for the same cells.
The register must keep its code through power-down, so the logic cannot
be switched off.

Analog. A 0 V source on the vdd pin of every transistor (scratch copy of
the bench, ff_hot, 2 us) gives the paths below, which add up to the
analog 1.64 uA. The outputs of ssf_n and the buffer sit within 10 mV of
ground, so each header sees nearly the whole supply.

+-------------------------------------------+------------------------------------+---------+
| Device                                    | Path                               | Current |
+===========================================+====================================+=========+
| ssf_n XMH, PMOS 120 um, L 0.13 um         | header, through M2 to the off sinks| 339 nA  |
+-------------------------------------------+------------------------------------+---------+
| buffer XMH, PMOS 100 um, L 0.13 um        | header, through M1 to the off sinks| 299 nA  |
+-------------------------------------------+------------------------------------+---------+
| ssf_p XM4P and XM4N, PMOS 2 x 720 um,     | off sources, gate on vbp at vdd    | 374 nA  |
| L 0.5 um                                  |                                    |         |
+-------------------------------------------+------------------------------------+---------+
| ssf_n XM3P and XM3N, PMOS 2 x 320 um,     | off sources, gate on vbp at vdd    | 166 nA  |
| L 0.5 um                                  |                                    |         |
+-------------------------------------------+------------------------------------+---------+
| code_driver XP1B and XP2B, on             | gate tunnelling of the array       | 137 nA  |
|                                           | switches on s1 and s2              |         |
+-------------------------------------------+------------------------------------+---------+
| comparator XMPK, NMOS 0.5 um, L 40 um     | gate tunnelling, its gate on vdd   | 92 nA   |
+-------------------------------------------+------------------------------------+---------+
| everything else                           | bias, rectifier headers, off       | 231 nA  |
|                                           | inverters                          |         |
+-------------------------------------------+------------------------------------+---------+

The switch lines draw gate current in proportion to the switch width that
the code turns on, so the analog part rises with the held code. With the
code inputs driven directly (same scratch copy), it reads 1.64 uA at code 6,
1.72 uA at code 10 (the code found at ff_hot) and 1.81 uA at code 15.

Result. The row is missed and listed. No cell was changed. The logic alone
takes 69% of the limit, so the analog part would have to fall to about
0.6 uA. Removing both headers' leakage alone would still leave about
2.4 uA.
