==============================================
Bias units 20% to 40% low after cascoding
==============================================

The first cascoded bias gave an NMOS unit of 1.95 uA and a PMOS unit of 1.55
uA instead of 2.5 uA (bias_supply bench, tt, schematic), and the voltage
across XR1 fell from 95 mV to 77 mV.

Cause. In the old core XM2 sat at about 0.5 V of Vds against 0.36 V on the
diode XM1, and the drain-induced lowering of its threshold added to the
voltage across XR1. With the drain of XM2 held near 0.2 V the offset changed
sign, so the core settled at a lower current and with a steeper temperature
coefficient. The vbp copy XM16 lost the channel-length modulation that had
made up for its 17 units.

Fix. XM33 holds the drain of XM2 at its own Vgs (50 to 80 mV below core_n),
XR1 was shortened from 19.5 um to 15.7 um and XM16 has 21 units. Both units
are now within 0.2% of 2.5 uA at tt (same bench). The width of XM33 also
sets the temperature coefficient. With four units the cut-off at code 8 and
1.2 V is 0.4% above its 27 C value at -40 C and 1.5% below it at 85 C
(scratch AC runs of the top level, tt, schematic), which balances the worst
corners (ss_cold and ff_hot at 1.08 V) against the supply drift left in the
sections.
