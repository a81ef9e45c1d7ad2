=======================================================
Power-down current over the limit with the logic joined
=======================================================

With the trim logic joined as the kit's standard cells, the IP drew 3.02 uA
in power-down at ff_hot against the 2 uA limit (``pd`` bench, signoff sim,
ff_hot, ssf_n extracted). The logic held code 6 after its reset and drew
1.38 uA of it, the analog part 1.64 uA. At tt the bench read 0.070 uA.

Cause. The 32 flip-flops of the search (``sg13g2_dfrbpq_1``) leak 20.9 nA
each at ff_hot, and the 162 gates 0.72 uA. In the analog part a 0 V source
on the vdd pin of every device (scratch copy of the bench, ff_hot) gave
these paths, which add up to the 1.64 uA.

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

The switch gates drew current in proportion to the switch width that the
code turned on, so the analog part rose with the held code (1.81 uA at
code 15).

Attempts. Each was run on the pd bench at ff_hot (signoff sim, scratch copy,
ssf_n extracted or its header edited in the extraction).

1. Analog paths first, because the register must keep its code. The code
   driver's first stage became a NAND with en, so every switch opens in
   power-down. The comparator keeper takes its gate from test. The buffer
   header became 20 um at L 0.3 um (a 0.25 V drop leaves its followers
   saturated), the ssf_n header 40 um (a 30 mV drop on the common source
   node of the shunts), the rectifier headers 30 um, and the long-channel
   devices that see the whole supply off went to L 0.3 um. The analog part
   fell to 0.83 uA, 2.21 uA with the logic.
2. A 240 um PMOS header on the sources of ssf_p as well brought the sum to
   1.92 uA, but its 13.5 mV drop cut the current of those low-density
   sources by about 20%, because vbp is referred to vdd. f0 of ssf_p fell
   from 328 to 273 MHz and the ripple at code 0 rose to 1.14 dB (model
   bench, tt). It was not kept.
3. The search kept low and high bounds (10 flip-flops and two adders)
   beside the code. Each trial code occurs once in its tree, so the code
   alone holds the state: the next trial is the code less or plus half its
   lowest set bit, and an odd code is the last trial. The logic bench sees
   the same trial sequences and timing (0 failures), and the logic has 22
   flip-flops and 89 other cells.

Result. The pd bench reads 1.65 uA at ff_hot, 0.82 uA of it the logic and
0.83 uA the analog part, at the reset code 6 (signoff sim, ff_hot, ssf_n
extracted and drawn with the 40 um header). With the switches open the
analog part no longer depends on the held code.
