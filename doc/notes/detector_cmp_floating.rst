=================================================
Chain at ss_cold stopped on a floating cmp
=================================================

The chain bench at ss_cold stopped in its trim transient with "Too many
iterations without convergence" at the input bridge of cmp (``signoff sim``
of ``chain``, ss_cold, schematic, first version of the new comparator).

Cause. The chain starts with test high and en low, so the detector is
enabled while vbn and vbp are still off. The output node of the third
stage of the comparator (o2) then had no path to either rail, cmp settled near
mid-supply, and the logic bridge could not settle it.

Fix. A long NMOS with its gate on vdd holds that node low with about 2 uA
while the bias is off, so cmp starts low. The chain at ss_cold now trims to
code 1 (244.4 MHz), and the trip at tt moved by 0.05% of cut-off
(``detector_trip``, tt, schematic).
