===========================================
Metal1 area of single-finger switch gates
===========================================

The first DRC run of the ssf_n layout (signoff run signoff/ssf_n.toml --only
drc) reported 12 violations of M1.d (Metal1 area at least 0.09 um2) in the
switch rows of the three arrays.

Cause. The switches of bits 0 and 1 have one finger each, so their gate
strap on each side was a single contact with its enclosure, 0.26 um by 0.26
um (0.068 um2).

Fix. A strap over a single contact is drawn 0.4 um long (0.104 um2). The
next DRC run was clean.
