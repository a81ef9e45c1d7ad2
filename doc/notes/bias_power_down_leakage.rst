==============================================
Bias power-down current four times higher
==============================================

The power-down current of the IP rose from 1.48 uA to 1.67 uA (pd bench,
ff_hot, schematic). A transient of the bias alone with the section loads at
ff, 1.32 V and 85 C drew 248 nA against 55 nA for the old cell.

Cause. The new cascodes of XM2 and XM16 (l=0.5u) had replaced the short
enable switches XM5 and XM17 as the top devices of their stacks. With core_p
and vbp at vdd, an off 0.5 um NMOS leaks several nA per um in this kit, so
the two stacks drew 108 nA and 84 nA. The start-up pull-downs, now on core_p
and cascode_p, added 7 nA each.

Fix. XM5 and XM17 (l=0.13u) are back on top of the cascodes, XM9 pulls
core_p through XM5, and XM36 is short. The bias alone now draws 61 nA and
the pd bench reads 1.48 uA at ff_hot (same bench).
