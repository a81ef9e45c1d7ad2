=====================================================
Contacts too close at the corners of an n-well ring
=====================================================

The first DRC run of the ssf_n layout (signoff run signoff/ssf_n.toml --only
drc) reported 12 violations of Cnt.b (contact space 0.18 um) and 8 of M1.b,
all at the four corners of the n-well ring around the PMOS devices.

Cause. The ring was drawn from four ntap1 PCells whose active areas abutted.
Each PCell centres its contact array in its own rectangle, so the end row of
a side segment and the edge row of the top or bottom segment came 0.17 um
apart, and their Metal1 left notches narrower than 0.18 um. The ptap1 rings
of the same shape had no such violation.

Fix. The side segments of an n-well ring stop 0.3 um short of the top and
bottom segments, and a Metal1 frame over the four segments joins them. The
nBuLay of the segments still overlaps across the gap. The next DRC run was
clean.
