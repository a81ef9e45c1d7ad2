===============================================
Q of ssf_p set by the conductance at node X
===============================================

The first ssf_p had a Q of 1.37 to 1.41 against 1.7 (fits of AC runs of
ssf_n and ssf_p together at tt, schematic), with the ripple above 1 dB at
the high codes.

Cause. Node X sits at one Vgs of the shunt M2 (0.30 V at tt), which left the
80-unit sink near the edge of saturation (gds 240 uS), and the short
follower M1 added 100 uS. Together that is 9% of gm1, which the Q-squared
factor of the section turns into about 25% more damping.

Fix. A PMOS cascode with its gate on vss was placed on the drain of each
follower, which holds the follower drain one Vsg above ground, and the X
sink became a stacked pair of 0.5 um devices (effective length 1 um). Q of
ssf_p is now 1.59 to 1.79 over the codes (fits of AC runs of the top level
at tt, schematic).

Later. In the class-AB ssf_p the follower cascode sat in triode at tt and
ff_hot and took the follower's headroom at full scale, so it was removed and
M1 drains straight to X. The X sink became a cascoded pair instead (0.25 um
over 1 um, about 23 uS), which holds Q at 1.69 to 1.70 at codes 0 and 15 at
tt (model bench fits, sign-off run).
