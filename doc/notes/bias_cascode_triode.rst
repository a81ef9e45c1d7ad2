==============================================
Bias supply drift of 0.5% at ff_hot
==============================================

With the PMOS cascode line set by a long diode (w=2u l=4u) the bias units
still moved by -0.47%/+0.43% (NMOS) and -0.57%/+0.52% (PMOS) from 1.2 V to
1.08 V and 1.32 V at ff_hot (bias_supply bench, schematic), against 0.28% or
less at ss_cold.

Cause. The long diode runs in strong inversion, so its Vsg grew to 0.81 V at
ff_hot while Vsg of XM4 fell to 0.35 V. The cascode on the diode side of the
PMOS mirror was left with 34 mV of Vds, deep in triode, and XM3 and XM4 no
longer saw the same drain voltage.

Fix. The diode XM37 is now w=2u l=1.6u, which puts 0.12 to 0.15 V across
XM3, XM4 and XM14 at every corner and leaves XM31 0.25 V at ff_hot. Its sink
XM35 got the cascode XM36, so that cascode_p follows vdd. The units now move
by 0.33% or less at every corner (same bench).
