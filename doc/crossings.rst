=====================
maulband crossings
=====================

1 Conditions
============

The locked corners tt, ss_cold and ff_hot are run by CI. The crossings below
are the other combinations that the operating ranges allow. Each was run
once, outside CI, by ``make crossings`` (``signoff sim`` of
``benches/crossings/maulband.toml`` and ``benches/crossings/ssf_n.toml``,
mismatch off). ssf_p and the other blocks are schematics with estimated wire
loads, and ssf_n is its extracted layout with the fingers merged. The chain
trims at 27 C and 1.2 V on the crossing's process and passives, then runs
every row at the crossing's own temperature and supply.

+------------+---------+----------+-------+--------+--------------------------------------+
| Crossing   | Process | Passives | Temp  | Supply | Purpose                              |
+============+=========+==========+=======+========+======================================+
| ss_cold    | ss      | wcs      | -40 C | 1.08 V | slow and cold (also a locked corner) |
+------------+---------+----------+-------+--------+--------------------------------------+
| ff_hot_low | ff      | bcs      | 85 C  | 1.08 V | fast and hot at low supply           |
+------------+---------+----------+-------+--------+--------------------------------------+
| ss_bcs     | ss      | bcs      | -40 C | 1.08 V | slow transistors, fast passives      |
+------------+---------+----------+-------+--------+--------------------------------------+
| ff_wcs     | ff      | wcs      | 85 C  | 1.32 V | fast transistors, slow passives      |
+------------+---------+----------+-------+--------+--------------------------------------+
| tt_wcs     | tt      | wcs      | 27 C  | 1.2 V  | typical transistors, slow passives   |
+------------+---------+----------+-------+--------+--------------------------------------+
| tt_bcs     | tt      | bcs      | 27 C  | 1.2 V  | typical transistors, fast passives   |
+------------+---------+----------+-------+--------+--------------------------------------+

2 Results
=========

The figures below come from the run of ``make crossings`` on 2026-12-22 at
22:40 UTC, on the design with the power-down changes of the last step
(schematic, with ssf_n extracted). Every locked row of the chain is met at
every crossing.

+------------+------+-----------+-----------+--------+--------+--------+--------+------------+
| Crossing   | Code | Cut-off   | Cut-off   | Drift  | Ripple | Reject | HD3    | Trim comp. |
|            |      | 27 C 1.2V | crossing  |        |        |        |        |            |
+============+======+===========+===========+========+========+========+========+============+
| ss_cold    | 2    | 253.6 MHz | 249.5 MHz | -1.59% | 0.19   | 49.6   | -55.9  | -0.19 dB   |
+------------+------+-----------+-----------+--------+--------+--------+--------+------------+
| ff_hot_low | 10   | 254.0 MHz | 246.6 MHz | -2.90% | 0.25   | 51.1   | -46.8  | -0.13 dB   |
+------------+------+-----------+-----------+--------+--------+--------+--------+------------+
| ss_bcs     | 10   | 250.5 MHz | 243.2 MHz | -2.94% | 0.47   | 51.5   | -50.1  | -0.19 dB   |
+------------+------+-----------+-----------+--------+--------+--------+--------+------------+
| ff_wcs     | 3    | 244.7 MHz | 240.8 MHz | -1.55% | 0.81   | 49.7   | -72.4  | -0.15 dB   |
+------------+------+-----------+-----------+--------+--------+--------+--------+------------+
| tt_wcs     | 2    | 254.8 MHz | 254.8 MHz | 0      | 0.45   | 49.4   | -71.3  | -0.16 dB   |
+------------+------+-----------+-----------+--------+--------+--------+--------+------------+
| tt_bcs     | 10   | 252.0 MHz | 252.0 MHz | 0      | 0.30   | 51.6   | -71.6  | -0.15 dB   |
+------------+------+-----------+-----------+--------+--------+--------+--------+------------+

Ripple is in dB up to 0.8 of the cut-off, rejection in dB from 750 MHz to 2
GHz, HD3 in dBc at 0.3 Vppd and 25 MHz. No search ended on a range flag, and
every crossing kept at least one spare code at each end. The ripple at code 0
reached 0.93 dB at ff_wcs, the highest of any code and crossing. The drift
at ss_bcs (-2.94%) and HD3 at ff_hot_low (-46.8 dBc, against -49.8 dBc
before the narrower headers) are the figures nearest their limits.

The short benches of the other blocks gave these figures at the crossings,
from the same run.

+------------+--------+-----------+---------+----------+------------+---------------+
| Crossing   | Wake   | Stability | Startup | cm_shift | Trim span  | Detector level|
|            |        |           |         |          | (ssf_n)    | shift         |
+============+========+===========+=========+==========+============+===============+
| ss_cold    | 64.2   | 9.2       | 48.6    | +50.5    | 1.811      | < 1e-8 dB     |
+------------+--------+-----------+---------+----------+------------+---------------+
| ff_hot_low | 32.3   | 5.6       | 35.3    | -30.5    | 1.814      | < 1e-8 dB     |
+------------+--------+-----------+---------+----------+------------+---------------+
| ss_bcs     | 52.9   | 7.0       | 49.8    | +50.4    | 1.794      | < 1e-8 dB     |
+------------+--------+-----------+---------+----------+------------+---------------+
| ff_wcs     | 27.3   | 7.2       | 41.2    | -14.3    | 1.826      | < 1e-8 dB     |
+------------+--------+-----------+---------+----------+------------+---------------+
| tt_wcs     | 40.5   | 7.4       | 42.2    | +18.9    | 1.817      | < 1e-8 dB     |
+------------+--------+-----------+---------+----------+------------+---------------+
| tt_bcs     | 32.6   | 6.6       | 37.1    | +18.4    | 1.800      | < 1e-8 dB     |
+------------+--------+-----------+---------+----------+------------+---------------+

Wake, stability (settling of a 20 mV step at code 0) and start-up are in ns,
cm_shift in mV. Every row is met except the stretch row for wake (50 ns),
missed at ss_cold and ss_bcs. The model bench and the pd bench were not run
at the crossings.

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
