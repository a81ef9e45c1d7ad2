===========================================
Operating point at ss_cold
===========================================

At ss_cold the operating points of the dc, step, wake, noise, detector and
fullscale benches failed gmin and source stepping and fell back to ngspice's
transient operating point.

Cause. In normal mode the hold node of the first rectifier was driven by
nothing but sub-threshold leakage at -40 C (its followers and sink were
off). The new detector holds every node in normal mode, and after it only
the step bench still falls back (``signoff sim`` of each bench at ss_cold,
samples 0). Its operating point is taken in power-down (en low) at code 0,
where the internal nodes of both sections are again set by leakage alone.
The same deck converges after gmin stepping with en high, or at code 8
(scratch runs of the step deck), and a resistance of 1 Tohm from every node
to ground (``rshunt``) did not help.

Residue. The transient operating point is itself a supply ramp, and it finds
the state that the circuit reaches. The step figure at ss_cold is 9.18 ns
with the bench as it is and 9.23 ns with en high from the start, where the
operating point converges directly (the same deck run by hand), so the
fallback does not move the figure. The case stays listed.

Later. Since every array switch opens in power-down (the code driver is
gated by en), the step bench at ss_cold reaches its operating point through
gmin stepping with no transient fallback, and the step figure is 9.18 ns
(``signoff run`` of the maulband configuration after the power-down
changes). The case is no longer listed.

Correction. The case was not closed. In a clean-clone CI run the dc, wake
and step benches at ss_cold still failed gmin and source stepping and fell
back to the transient operating point, and signoff noted it for all three.
Each of them takes its operating point in power-down, where node X of ssf_p
was set by leakage alone: the follower, the sinks and the level shift are
all off, and X only sees the junctions of the sinks and of the C1 switches.
Two small NMOS clamps on enb (XMZP and XMZN, 0.5 um by 0.13 um) now hold X
at vss in power-down. After them no bench log of the sign-off run holds a
transient operating point at any corner.
