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
