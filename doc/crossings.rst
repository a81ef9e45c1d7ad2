=====================
maulband crossings
=====================

1 Conditions
============

The locked corners tt, ss_cold and ff_hot are run by CI, and so is the
crossing ss_bcs_hot, whose chain rows the crossing configuration holds. The
crossings below are the combinations that the operating ranges allow. Each
was run once, outside CI, by ``make crossings`` (``signoff sim`` of
``benches/crossings/maulband.toml`` and ``benches/crossings/ssf_n.toml``,
mismatch off). ssf_p and the other blocks are schematics with estimated wire
loads, and ssf_n is its extracted layout with the fingers merged. The chain
trims at 27 C and 1.2 V on the crossing's process and passives, then runs
every row at the crossing's own temperature and supply.

+--------------+---------+----------+-------+--------+----------------------------------------+
| Crossing     | Process | Passives | Temp  | Supply | Purpose                                |
+==============+=========+==========+=======+========+========================================+
| ss_cold      | ss      | wcs      | -40 C | 1.08 V | slow and cold (also a locked corner)   |
+--------------+---------+----------+-------+--------+----------------------------------------+
| ff_hot_low   | ff      | bcs      | 85 C  | 1.08 V | fast and hot at low supply             |
+--------------+---------+----------+-------+--------+----------------------------------------+
| ss_bcs_hot   | ss      | bcs      | 85 C  | 1.08 V | slow transistors, fast passives, hot   |
|              |         |          |       |        | at low supply                          |
+--------------+---------+----------+-------+--------+----------------------------------------+
| ss_wcs_hot   | ss      | wcs      | 85 C  | 1.08 V | slow and hot at low supply             |
+--------------+---------+----------+-------+--------+----------------------------------------+
| ss_bcs       | ss      | bcs      | -40 C | 1.08 V | slow transistors, fast passives, cold  |
+--------------+---------+----------+-------+--------+----------------------------------------+
| ff_wcs       | ff      | wcs      | 85 C  | 1.32 V | fast transistors, slow passives        |
+--------------+---------+----------+-------+--------+----------------------------------------+
| tt_wcs       | tt      | wcs      | 27 C  | 1.2 V  | typical transistors, slow passives     |
+--------------+---------+----------+-------+--------+----------------------------------------+
| tt_bcs       | tt      | bcs      | 27 C  | 1.2 V  | typical transistors, fast passives     |
+--------------+---------+----------+-------+--------+----------------------------------------+
| ff_cold_high | ff      | bcs      | -40 C | 1.32 V | fast and cold at high supply           |
+--------------+---------+----------+-------+--------+----------------------------------------+

2 Results
=========

The figures below come from the run of ``make crossings`` on 2026-12-23 at
23:27 UTC, on the design with the widened shunt M2 of ssf_p (schematic, with
ssf_n extracted). Every locked row of the chain is met at every crossing but
HD3 at ss_bcs_hot.

+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| Crossing     | Code | Cut-off   | Cut-off   | Drift  | Ripple | Reject | HD3    | Trim comp. | 200 MHz  |
|              |      | 27 C 1.2V | crossing  |        |        |        |        |            | comp.    |
+==============+======+===========+===========+========+========+========+========+============+==========+
| ss_cold      | 2    | 254.5 MHz | 244.9 MHz | -3.77% | 0.19   | 48.5   | -55.8  | -0.062 dB  | 0.95 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| ff_hot_low   | 11   | 251.0 MHz | 243.1 MHz | -3.16% | 0.42   | 50.4   | -47.0  | -0.064 dB  | 0.87 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| ss_bcs_hot   | 8    | 255.9 MHz | 243.7 MHz | -4.75% | 0.42   | 49.4   | -38.3  | -0.063 dB  | 1.67 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| ss_wcs_hot   | 2    | 254.5 MHz | 247.5 MHz | -2.72% | 0.35   | 47.8   | -45.7  | -0.062 dB  | 0.81 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| ss_bcs       | 8    | 255.9 MHz | 247.5 MHz | -3.28% | 0.44   | 50.5   | -55.5  | -0.063 dB  | 1.11 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| ff_wcs       | 4    | 249.2 MHz | 252.6 MHz | +1.35% | 0.30   | 48.8   | -62.8  | -0.069 dB  | 0.35 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| tt_wcs       | 3    | 253.3 MHz | 253.3 MHz | 0      | 0.20   | 48.8   | -60.9  | -0.063 dB  | 0.47 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| tt_bcs       | 10   | 249.6 MHz | 249.6 MHz | 0      | 0.40   | 51.0   | -59.3  | -0.066 dB  | 0.59 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+
| ff_cold_high | 11   | 251.0 MHz | 254.7 MHz | +1.47% | 0.50   | 51.9   | -62.4  | -0.064 dB  | 0.59 dB  |
+--------------+------+-----------+-----------+--------+--------+--------+--------+------------+----------+

Ripple is in dB up to 0.8 of the cut-off, rejection in dB from 750 MHz to 2
GHz, HD3 in dBc at 0.3 Vppd and 25 MHz, and the 200 MHz compression is that
of the ``fullscale`` bench, whose AC search found code 9 at ss_bcs and
ss_bcs_hot. No search ended on a range flag, and every crossing kept at
least one spare code at each end. The ripple at codes 0 and 15 reached 0.54
dB (ff_cold_high). HD3 at ss_bcs_hot (-38.3 dBc against -40 dBc) is missed.
Of the project rows, the drift (3%) is missed at ss_cold, ff_hot_low, ss_bcs
and ss_bcs_hot, and the 200 MHz compression (1 dB) at ss_bcs and ss_bcs_hot.

The short benches of the other blocks gave these figures at the crossings,
from the same run.

+--------------+--------+-----------+---------+----------+------------+---------------+
| Crossing     | Wake   | Stability | Startup | cm_shift | Trim span  | Detector level|
|              |        |           |         |          | (ssf_n)    | shift         |
+==============+========+===========+=========+==========+============+===============+
| ss_cold      | 110.1  | 10.4      | 68.5    | +39.8    | 1.876      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| ff_hot_low   | 56.4   | 7.5       | 61.7    | +7.5     | 1.800      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| ss_bcs_hot   | 75.8   | 6.2       | 75.5    | +29.1    | 1.795      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| ss_wcs_hot   | 97.3   | 8.2       | 73.4    | +22.9    | 1.850      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| ss_bcs       | 78.1   | 8.4       | 61.8    | +45.2    | 1.832      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| ff_wcs       | 66.4   | 9.3       | 76.8    | +20.0    | 1.839      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| tt_wcs       | 87.6   | 9.7       | 77.7    | +36.4    | 1.848      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| tt_bcs       | 62.3   | 7.9       | 66.0    | +41.6    | 1.805      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+
| ff_cold_high | 61.9   | 10.4      | 65.5    | +45.5    | 1.815      | < 1e-8 dB     |
+--------------+--------+-----------+---------+----------+------------+---------------+

Wake, stability (settling of a 20 mV step at code 0) and start-up are in ns,
cm_shift in mV. The trim span comes from ``signoff sim`` of
``benches/crossings/ssf_n.toml`` on the same day, which ``make crossings``
did not reach because the first command stops on the missed rows; it was
run by itself after it. Every row is met except the stretch row for wake
(50 ns), missed at every crossing. The model bench and the pd bench were not
run at the crossings.

3 Cases mended
==============

* The drift at fixed code reached -3.2% at ff_hot_low with the first
  supply-independent bias (AC of the chain at code 8, scratch runs, ssf_n
  extracted). The width of the bias amplifier XM33, which sets the
  temperature coefficient, was reduced from 4 to 3 um, which brought it to
  -2.88% and ss_bcs to -2.91%. The remaining low-supply term comes mostly
  from the output sources of ssf_p, whose Vds follows vdd (see the failure
  note on the drift at low supply).
* At ff_hot_low one AC deck of the chain met a singular matrix in the first
  Newton steps of its operating point, which gmin stepping cured, and the
  chain treated the warning as a failure. The chain now voids a run only on
  a singular matrix that no completed stepping follows.
