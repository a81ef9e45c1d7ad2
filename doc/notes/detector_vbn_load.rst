=======================================
Detector tails load vbn when test rises
=======================================

The reference rectifier output of the ``detector`` bench drifted by 80 mV
over 2 us while its input was steady (tt, schematic, bias stand-in of one
2.5 uA diode).

Cause. The gain-stage tails of both rectifiers hold about 25 pF of gate on
vbn, which is switched in when test rises. The stand-in diode of the bench
recharged it in microseconds. The bias cell drives vbn with 0.6 mS and a
slew boost. vbn also biases the filter, so the filter sees the dip too.

Fix. The bench now uses the bias cell itself. The reference output settles
to 0.1 mV within 400 ns of test rising (same bench, tt, schematic), most of
it the hold capacitor charging from zero. The tester should wait 1 us after
test rises before it starts a search.
