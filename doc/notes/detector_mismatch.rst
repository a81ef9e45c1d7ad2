===========================================
Detector mismatch larger than the trim step
===========================================

The first detector spread its trip by about 0.7 dB sigma, near 2.7% of
cut-off (stand-in ``detector`` deck run by hand with the kit's mismatch
libraries, seeds 1 to 12, tt, schematic). Two of the twelve seeds tripped
outside the 4 dB ramp. The rows allow 1% of mean and 2% at three sigma.

Cause. The peak-detector followers were 4 um2 NMOS and the sink a stack of
5 um2, while the signal at the followers was about 30 mV per side, so 1 mV
of offset was near 1% of cut-off. The gain stages followed tail currents
of 5 um2 that match to about 3%.

The table gives the attempts, each a ``signoff sim`` of ``detector_trip``
with 30 samples at tt on the schematic. The second met the rows, so no
third was made.

+---------+----------------------------------------------+-------------+---------+
| Attempt | Change                                       | Mean        | 3 sigma |
+=========+==============================================+=============+=========+
| 1       | PMOS valley followers of 12 um2, pull-up of  | -0.17%      | 4.8%    |
|         | 80 um2, two NMOS stages DC-coupled with      | (27 runs)   |         |
|         | tails of 80 and 104 um2, NMOS comparator     |             |         |
|         | with a resistor-loaded preamplifier          |             |         |
+---------+----------------------------------------------+-------------+---------+
| 2       | Third stage, AC coupling between the stages, | -0.23%      | 1.06%   |
|         | tails of 320 and 416 um2, load resistors     | (30 runs)   |         |
|         | 2 um wide                                    |             |         |
+---------+----------------------------------------------+-------------+---------+

In attempt 1 three runs failed because their trip lay outside the fixed
chirp (see ``detector_chirp_window.rst``). The sensitivity at the comparator
was 4.9 mV/dB, so the followers, the gain stages and the comparator each
gave 0.16 to 0.20 dB sigma (runs of the stand-in deck by hand, 8 seeds,
with mismatch switched off elsewhere by ``mm_ok=0`` and with an earlier
comparator whose large pair sat on a mirror load). The pull-up and the
capacitors gave 0.04 dB.

Fix. Attempt 2 raised the signal at the followers to about 160 mV per side
at the trip and the sensitivity to 12 mV/dB (``detector`` bench, tt,
schematic), which divides every offset after the gain stages by 2.5. The
larger tails and resistors hold the gain of the two paths together. The
rows are met: mean -0.23% and three sigma 1.06% of cut-off, with every
sample between -0.71% and +0.54%. The detector draws 0.61 mA in test mode
and nothing more in normal mode.
