==============================================
Bias operating point fell back to transient
==============================================

With cascoded loads on the amplifiers XM33 and XM44, the operating point of
the bias alone with the section loads failed gmin and source stepping at
ss_cold and 1.08 V and fell back to a transient one (scratch op deck,
schematic). The top level did the same even with the hold node of the
rectifier given a DC path in a scratch copy.

Cause. The cascoded loads left core_gate and vbp_gate at a very high
impedance inside two regulating loops. The kit's PSP model has no Newton
step limiting, and the gmin continuation lost the solution on the way from
the off state.

Fix. XM34 and XM45 are single long devices (w=8u l=1u). Over tt at -40, 27
and 85 C, ss_cold and ff_hot, each at 1.08, 1.2 and 1.32 V and with en high
and low, the operating point of the bias alone never falls back to a
transient one, and 14 of the 30 runs converge without any stepping (same
deck). The units still move by 0.33% or less over supply (bias_supply
bench).
