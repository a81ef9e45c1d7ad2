=============================================
Extracted first biquad ten times slower
=============================================

With the extracted ssf_n in place of the schematic, the trim transient of
the chain bench ran for more than 20 minutes at tt instead of 2 (200 ns of
the same deck: 85 s against 12 s), which no CI budget holds.

Cause. Magic writes every finger of a transistor as a device of its own, so
ssf_n came out with 940 PSP devices where the schematic has 31, and the
model evaluation dominates the run. KLU instead of the default solver saved
6%.

Fix. ``layout/merge_fingers.tcl`` writes the fingers with one gate, bulk,
length and finger width between the same two nets as one device with ng
fingers, the summed width and the summed junction areas and perimeters at
each net, which is how the schematic and the kit's models describe a
multi-finger device. Every capacitor of the extraction is kept. Both
configurations simulate that netlist (``extracted``), and LVS still
compares Magic's extraction with the schematic. The merged netlist reads
1.1% higher cut-off at code 0 and 0.5% at code 15 than Magic's own (AC of
the chain, tt), because the kit's model gives a finger simulated as a
device of its own the per-device extrinsic gate capacitance once more (5%
more gate capacitance for the 0.5 um units and 17% for 0.13 um, AC of one
pair at 300 MHz, tt).
