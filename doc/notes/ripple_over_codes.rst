=====================================
Ripple of 1.6 dB at code 0
=====================================

With the code law of the first circuits, the passband peaked by 1.61 dB at
code 0 and 0.27 dB at code 15 (AC of the chain, schematic, tt). At ss_cold
the trim landed on code 0 and the ripple row read 1.91 dB.

Cause. Q of both sections fell by about 12% from code 0 to code 15 (fits of
the section responses, schematic, tt: ssf_n 0.625 to 0.554, ssf_p 1.72 to
1.52). C2 and CZ' carry a fixed share that does not scale with the code
(junctions and gates on the output node, Cgs of the follower), while C1 is
almost all array, so C2'/C1 and with it Q were largest at code 0. The
resistance of the C1 switches added damping at the high codes, which
widened the spread in ssf_n.

Fix. Each section's C2 array now has fewer fixed units than C1 (10 in
ssf_n, 9 in ssf_p, against 16), so that the output node's own capacitance
takes the place of the missing units and C2' scales with the code like C1.
The C1 switches were widened (7.2 um for the 147 fF unit of ssf_n). The
unit sizes were then set by a Nelder-Mead search on the chain's AC ripple at
codes 0, 8 and 15 (tt, schematic), with the cut-off at code 0 held near 340
MHz so that the code range is centred. Q now moves by 1.6% (ssf_n) and 1.8%
(ssf_p) from code 0 to code 15, and the ripple is 0.23, 0.22 and 0.21 dB at
codes 0, 8 and 15 (AC of the chain, schematic, tt), 0.25 to 0.30 dB at
ss_cold and 0.52 to 0.60 dB at ff_hot.

Once ssf_n was drawn, its extracted wiring (455 fF on each output) made Q of
ssf_n fall by 4.1% and that of ssf_p by 2.7% from code 0 to code 15 (section
fits of the chain's AC with ssf_n extracted, tt). The C1 switches of ssf_n
were widened again to 16 um a unit, whose junctions add to C2' as the bits
turn on, and the C2 array of ssf_p went to eight fixed units of 12.2 um.
Q then moves by about 1% in ssf_n and 0.2% in ssf_p over the codes (same
fits), and the chain reads 0.35 dB of ripple at both code 0 and code 15 at
tt (``signoff sim`` of ``chain``, ssf_n extracted).
