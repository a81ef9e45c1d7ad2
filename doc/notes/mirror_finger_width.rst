=============================================
Sink currents 1.7 times too high in ssf_n
=============================================

The power testbench at tt (schematic, a stand-in bias) drew 5.0 mA instead
of about 3.5 mA. In an operating point of the top level the ssf_n sinks
carried 1.0 mA where 0.6 mA was meant.

Cause. The bias cell defines its NMOS unit as one 1 um finger at 2.5 uA, and
the sinks were drawn with 10 um fingers. Narrow-width effects in the kit's
NMOS make a 1 um finger carry much less current per micron than a 10 um one,
so every NMOS mirror ratio came out about 1.7 times high. The PMOS units (4
um fingers) showed no such error.

Fix. Every NMOS mirror of vbn now uses 1 um fingers (``ng`` equal to the
width in microns), and every PMOS mirror of vbp uses 4 um fingers, the
geometry of the units. The ssf_n shunt current was then set again for gm2 =
2 gm1.
