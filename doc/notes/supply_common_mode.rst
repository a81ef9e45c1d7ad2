=====================================================
The first biquad carries the supply to the common mode
=====================================================

One volt on vdd at 100 MHz gives 1.14 V of output common mode at tt, which
reads 1.1 dB against the 10 dB of the supply_cm_100 row (``supply`` bench,
code 8, schematic, signoff run at tt). At 25 MHz the common mode peaks at
+3.8 dB. Mismatch turns it into differential output, which misses the
supply_dm_25 row (35.6 dB in the worst of 30 samples against 40 dB).

Cause. The path was found with AC runs of the whole chain in which one
block, then single devices of ssf_n, took their supply from a second source
with no AC (copy of the project, tt, code 8, schematic).

The following table lists the output common mode for each quiet supply.

+------------------------------------------+-----------+-----------+
| Supply without AC                        | 25 MHz    | 100 MHz   |
+==========================================+===========+===========+
| none                                     | +3.8 dB   | -1.1 dB   |
+------------------------------------------+-----------+-----------+
| bias, buffer or code driver              | +3.9 dB   | -1.6 dB   |
+------------------------------------------+-----------+-----------+
| ssf_p                                    | +2.8 dB   | -4.2 dB   |
+------------------------------------------+-----------+-----------+
| ssf_n                                    | -14.8 dB  | -15.5 dB  |
+------------------------------------------+-----------+-----------+
| ssf_n header alone (M2, M3 and M6)       | -10.1 dB  | -22.6 dB  |
+------------------------------------------+-----------+-----------+
| ssf_n M3 and its replica M6 alone        | -5.7 dB   | -8.1 dB   |
+------------------------------------------+-----------+-----------+
| ssf_n shunt M2 alone                     | -0.0 dB   | -4.4 dB   |
+------------------------------------------+-----------+-----------+

Both paths end at node X of ssf_n. The gates of M3 are AC-coupled to the
input and to the opposite output, so above about 10 MHz they hold still
while the source moves with vdd2, and M3 turns the supply into current at
about 0.34 gm3. The shunt M2 must keep its gate-source voltage, so X
follows vdd2, and C1 carries that swing into the output. The cross-coupling
from the opposite output also gives M3 positive feedback in common mode,
which raises the peak at 25 MHz (the gain at X reaches 11 dB there). A
capacitor divider on a gate always weighs the gate's own source by one less
the signal share, so no passive network on the M3 gates can hold their
common mode to vdd2 without cutting their differential drive by the same
factor.

Attempts. Each was a change to ssf_n in a copy of the project, measured
with the ``supply`` bench (signoff sim at tt, schematic, nominal sample).

+---+-------------------------------------------------+-----------------+------------------+
| # | Change                                          | supply_cm_25_db | supply_cm_100_db |
+===+=================================================+=================+==================+
| 0 | as built                                        | -3.8            | 1.1              |
+---+-------------------------------------------------+-----------------+------------------+
| 1 | M3 gate resistors cut from 28 to 7 kohm, so the | -2.3            | 1.2              |
|   | gates follow the replica to 40 MHz              |                 |                  |
+---+-------------------------------------------------+-----------------+------------------+
| 2 | 15 pF of MIM from vdd2 to vss                   | -3.7            | 1.7              |
+---+-------------------------------------------------+-----------------+------------------+
| 3 | M3 coupling capacitors halved (130 fF), about   | 1.8             | 1.9              |
|   | 0.2 of vin - vo on the gates                    |                 |                  |
+---+-------------------------------------------------+-----------------+------------------+

None was kept. Attempt 3 gains 0.8 dB at 100 MHz and gives back part of the
class-AB drive that the linearity rows need.

Result. supply_cm_100 and supply_dm_25 stay missed and listed. A cure needs
a common-mode loop on ssf_n that acts at 100 MHz (for example a
common-mode sense of both outputs on the M4 gates, whose cross-coupling
capacitors would load the outputs by about 1.2 pF a side and must then come
out of C2), which is a change of the section.
