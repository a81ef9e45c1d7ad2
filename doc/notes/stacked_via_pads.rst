=================================================
Metal3 and Metal4 area on the bottom-plate vias
=================================================

After the bottom-plate tracks of the arrays were moved from Metal4 down to
Metal2, the DRC run of the ssf_n layout (signoff run signoff/ssf_n.toml
--only drc) reported 186 violations each of M3.d and M4.d (area at least
0.144 um2), one for every unit that is not a dummy.

Cause. The kit's via_stack PCell with one via a level draws a 0.29 um by
0.2 um pad (0.058 um2) on every metal between its bottom and top layers,
below the minimum area of Metal3 and Metal4.

Fix. Every tab stack gets a 0.5 um by 0.3 um pad (0.15 um2) on Metal3 and
Metal4 as well. The next DRC run was clean.
