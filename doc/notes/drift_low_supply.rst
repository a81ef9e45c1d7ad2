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

Class-AB sections. With the push devices M7 of ssf_p the cut-off at the
held code falls by 3.8% from the trim at 27 C and 1.2 V to ss_cold (chain
bench, sign-off run with ssf_n extracted), and the row is missed again.

Cause. Split in AC runs of the chain at code 4 on the ss process (copy of
the project, schematic), the supply takes 3.2% of it and the temperature
0.9%. The M7 gates follow a replica diode whose drain sits one Vsg below vdd,
while M7 has only 0.24 V of drain room at 1.08 V (its vdsat is 0.16 V), so
its current falls by 7% and its gm by 6% from 1.2 to 1.08 V. M7 carries
most of the shunt transconductance of ssf_p above 12 MHz, and f0 of ssf_p
follows the square root of it.

Attempts on the class-AB design, each measured as the change of the chain's
cut-off at code 4 from ss at 27 C and 1.2 V to ss_cold:

+---+------------------------------------------------------+----------+-------------------------------+
| # | Change                                               | Drift    | Run                           |
+===+======================================================+==========+===============================+
| 1 | ssf_p as first made class AB with the cascoded X     | -4.0%    | chain bench, signoff sim,     |
|   | sink                                                 |          | schematic, found code         |
+---+------------------------------------------------------+----------+-------------------------------+
| 2 | As 1, arrays retuned so that Q holds over the codes  | -4.2%    | same                          |
|   | (as built)                                           |          |                               |
+---+------------------------------------------------------+----------+-------------------------------+
| 3 | As 2, M7 and its replica at L = 0.5 um with matched  | -3.1%    | AC of the chain, copy of the  |
|   | fingers, arrays retuned                              |          | project, schematic            |
+---+------------------------------------------------------+----------+-------------------------------+
| 4 | As 2, the ssf_n level shift reversed, which lowers   | -3.4%    | same                          |
|   | both section outputs by 51 mV and gives M7 that much |          |                               |
|   | more drain room                                      |          |                               |
+---+------------------------------------------------------+----------+-------------------------------+
| 5 | As 2, the replica diode's drain held at the output   | -3.3%    | same                          |
|   | level by a follower replica on the input common mode |          |                               |
+---+------------------------------------------------------+----------+-------------------------------+

None was kept: attempt 3 moved Q and the class-AB drive, and would have
needed the linearity rows run again, while none of them meets 3%. The row
stays listed with its figure from the last sign-off run.
