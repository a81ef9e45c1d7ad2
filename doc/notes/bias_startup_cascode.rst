==============================================
Bias did not start with the PMOS cascodes off
==============================================

Without a pull-down on cascode_p the startup bench failed at tt, ss_cold and
ff_hot (signoff sim, schematic). At ss_cold one case never started, and at
tt and ff_hot the pulse or ramp case ended far from the edge case.

Cause. While the core is off, the sink XM35 carries no current, so the diode
XM37 leaves cascode_p near vdd and the PMOS cascodes off. Pulling core_p
down alone then turns on XM3 and XM4 into closed cascodes, and no current
reaches XM1.

Fix. XM38, matched to XM9, pulls cascode_p down while start is high. The
bias settles within 2% in 40 ns at tt, 51 ns at ss_cold and 36 ns at ff_hot
(same bench).
