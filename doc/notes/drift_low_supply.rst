==========================================
Cut-off drift at low supply near 3%
==========================================

With the supply-independent bias the cut-off at one code still fell by 3.2%
from 27 C and 1.2 V to 85 C and 1.08 V at ff with bcs passives, and by 2.4%
to -40 C and 1.08 V at ss with bcs passives (AC of the chain at code 8,
scratch runs with ssf_n extracted). The project row allows 3%.

Cause. Two terms add. The temperature coefficient of the bias core moves the
cut-off by about -1.5% at 85 C. The output sources XM4 of ssf_p have their
drain at about 0.82 V, so their Vds follows the supply from 0.27 V to 0.50
V, and their current moves by about 2.5%. The shunt current of ssf_p, which
is the difference of XM4 and the X sinks, moves by 4 to 5%. With XM4
replaced by ideal sources in a scratch copy the supply term fell from -1.42%
to -0.44% at 1.08 V (AC at code 8, tt, 27 C).

Fix. The width of the bias amplifier XM33 (and its match XM44) was reduced
from 4 to 3 um, which moves the temperature coefficient towards the hot
side: ff_hot_low now reads -2.88% and ss_bcs -2.91% (crossing runs), and the
locked corners -1.56% (ss_cold) and -1.20% (ff_hot). A longer XM4 (1 um)
took only a third of the supply term off and moved the shunt current. A
second PMOS bias line for the ssf_p sources, made by a replica whose drain
sits near the output level, would remove most of the rest. It is not built,
because it needs its own slew boost to keep the wake time.
