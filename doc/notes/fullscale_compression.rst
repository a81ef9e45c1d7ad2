=========================================================
Full-scale tones in the upper passband compress ssf_p
=========================================================

A 200 MHz tone (0.8 of the cut-off) sized for 0.3 Vppd at the output reaches
only 0.21 Vppd, 3.1 dB of compression (``fullscale`` bench, schematic, tt,
code 8).

Cause. The shunt M2 of ssf_p must carry the whole current into C2, CZ and
the output parasitics, about 0.4 mA peak at 200 MHz and 94 mV peak, against
a bias near 0.29 mA. Because gm2/C2 equals w0/Q for the section, the ratio
of that peak to the bias is about 0.128 gm/Id of M2 at 200 MHz whatever the
capacitor sizes, so M2 needs gm/Id below 8 to stay on. At that density its
Vgs moves node X up into the headroom of the follower and its cascode.

Fix. None yet. The case stays as the project row ``fullscale_compression``
(1 dB) and is listed as missed. A stronger shunt with a level shift between
X and its gate, or a lower output common mode for ssf_n, are the candidates.
