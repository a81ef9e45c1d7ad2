===========================================
Detector comparator slow at small overdrive
===========================================

With a 160 um2 NMOS pair on a mirror load, the detector lagged the chirp by
about 65 ns each way: the two trips were 1.69 dB apart with 400 ns sweeps
and 0.72 dB apart with 1 us sweeps, and their means differed by 0.04 dB
(``detector_trip`` deck run by hand, tt, schematic).

Cause. The large gates of the second stage and the pair's drains sat on
the high-impedance mirror node, so the comparator integrated its small
input for tens of nanoseconds. The gates of the pair also loaded the ripple
filter, 20 kohm against about 1 pF.

Fix. The large pair now drives 49 kohm loads as a preamplifier of gain
about 9, followed by a small mirror-loaded stage, and the ripple filter
resistor is 5 kohm. The trips are 1.06 dB apart with 400 ns sweeps
(``signoff sim`` of ``detector_trip``, tt, schematic), and the bench keeps
the short sweep, about 30 s a run.
