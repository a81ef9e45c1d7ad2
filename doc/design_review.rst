======================
maulband design review
======================

1 Result
========

The plan was reviewed before any circuit was drawn, from the specification
and the plan alone, by working concrete cases through it by hand. Each
finding below changed the plan. No limit of the specification was eased.
The table gives the failing case, its severity, the fix, and the test or run
that covers it. A later part that brings its covering test is named as such.

+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #  | Failing case                                 | Severity | Fix                                          | Covered by                                   |
+====+==============================================+==========+==============================================+==============================================+
| 1  | DC-coupled rectifiers read 1 mV of common    | blocking | Both rectifiers AC-coupled onto one shared   | ``detector`` bench, row                      |
|    | mode difference as 0.3 dB of amplitude, so   |          | bias                                         | ``detector_common_mode`` (tones 50 mV apart  |
|    | the trim lands on code 0 at ss_cold          |          |                                              | in DC level); ``trimmed_cutoff``             |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 2  | The 0.3 Vppd trim tone at 250 MHz overdrives | blocking | Test-mode rppd attenuator across the pins,   | ``chain`` prints the trim-transient gain     |
|    | ssf_p, about 3 dB of compression             |          | divider taps after it                        | against the AC gain, row                     |
|    |                                              |          |                                              | ``trim_compression`` (0.2 dB)                |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 3  | Detector offset of a source-coupled          | serious  | Active rectifiers with a matched gain of     | rows ``detector_trip_mean`` and              |
|    | rectifier is 2.6 to 6% of cut-off at one     |          | about 4, budget in mV at the comparator      | ``detector_trip_3sigma`` (30 samples, tt)    |
|    | sigma                                        |          |                                              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 4  | Code 0 covers only -23%, a slow die lands    | serious  | Steps of 1/16 of the code-0 capacitance      | ``chain`` prints ``cutoff_code0_mhz`` and    |
|    | below 225 MHz with no flag                   |          | (1.94 to 1), code 0 well above 250 MHz       | ``cutoff_code15_mhz``; ``trimmed_cutoff``    |
|    |                                              |          |                                              | at ss_cold                                   |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 5  | A comparator that never trips walks to 16,   | serious  | Loop while lo < hi, never apply 16, flags    | ``logic`` bench, thresholds 0 to 16 and cmp  |
|    | which a 4-bit register holds as code 0       |          | ``range_high`` and ``range_low``             | stuck at each level                          |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 6  | Reset leaves the code register unknown       | blocking | ``rst_n`` loads code 6, an aborted search    | ``reset`` test, ``logic`` bench case with    |
|    |                                              |          | restores the code held before it             | ``test`` dropped mid-search                  |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 7  | A kick-start on the enable edge alone leaves | blocking | Level-sensing start-up that injects while    | ``startup`` bench: enable edge, 5 ns         |
|    | the bias dead after a slow supply ramp with  |          | ``en`` is high and the current is low        | enable-low pulses, 10 us ramp with ``en``    |
|    | ``en`` high                                  |          |                                              | high                                         |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 8  | In power-down the ssf_n loop drives M2 to    | blocking | PMOS headers on the ssf_n M2 sources and the | ``pd`` bench at ff_hot                       |
|    | feed the sink leakage, 1.2 uA                |          | buffer drains, off in power-down             |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 9  | Conductance at node X of ssf_p lowers Q from | serious  | Follower cascode (gate on vss) and a stacked | ``ripple``, ``stability`` (code 0)           |
|    | 1.70 to 1.39, ripple 1.08 dB                 |          | sink at X                                    |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 10 | Headroom worked at the wrong swing leaves    | serious  | Levels worked at 100 mV peak, M2 of ssf_n at | ``hd3`` at every corner, crossing runs       |
|    | M4 and M1 of ssf_n 0.11 V at ss_cold         |          | low density to hold X high                   |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 11 | The zero capacitor of ssf_n has no room      | serious  | gm2 = 2 gm1 in ssf_n                         | model fits of fz at codes 0 and 15 (pending) |
|    | beside Cgs of M1                             |          |                                              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 12 | MIM area omits the dummy rings               | minor    | Budget raised to about 31,000 um2            | area figure of the drawn first biquad        |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 13 | Power-down bench with the gate netlist needs | minor    | Start from the power-down state, long        | ``pd`` bench run time in CI                  |
|    | 50 us of simulated time                      |          | maximum step                                 |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

2 Second reading
================

A second reading of the plan raised five more cases. They are kept here in
the same form, with what the first circuits showed.

+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #  | Failing case                                 | Severity | Fix or reason for none                       | Covered by                                   |
+====+==============================================+==========+==============================================+==============================================+
| 14 | A full-scale tone at 200 MHz needs about     | serious  | None yet. The current that M2 of ssf_p must  | ``fullscale`` bench, row                     |
|    | 0.4 mA peak into C2 of ssf_p, more than the  |          | supply is set by the filter (gm2/C2 is       | ``fullscale_compression``, listed as missed  |
|    | bias of M2, so the section compresses while  |          | w0/Q), so M2 needs gm/Id below 8, which      |                                              |
|    | every small-signal row passes                |          | raises node X into the follower's headroom   |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 15 | Offset of the rectifier gain stage ahead of  | serious  | AC coupling after the gain stage as well     | rows ``detector_trip_mean`` and              |
|    | the trip is not in the trim budget           |          |                                              | ``detector_trip_3sigma``                     |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 16 | Trimming again at each corner hides the      | serious  | Trim at 27 C and 1.2 V, then measure at the  | ``chain`` at every corner, row ``drift``     |
|    | drift after a production trim                |          | corner's supply and temperature              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 17 | ``load`` sampled on ``clk`` does nothing in  | serious  | ``load`` is synchronous and needs two rising | ``logic`` bench: load after reset under the  |
|    | a radio that ties ``clk`` low                |          | edges of ``clk``, stated in the pin table    | rule, and with ``clk`` stopped               |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 18 | ssf_p has no room for a switched CZ beside   | serious  | Zero of ssf_p lowered to about 0.93 GHz at   | model fits of fz at codes 0 and 15           |
|    | Cgs of M1                                    |          | code 8. The switched CZ is made of the       | (pending)                                    |
|    |                                              |          | smallest MIM units (2 fF), so CZ' is still   |                                              |
|    |                                              |          | mostly Cgs and the zero scales through C1    |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

3 Review of the first circuits
==============================

The first whole circuit was read and run at the three corners and at chosen
temperatures and supplies, and the revised trim plan was then reviewed once
more. These cases went into the corner and layout step.

+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #  | Failing case                                 | Severity | Fix or reason for none                       | Covered by                                   |
+====+==============================================+==========+==============================================+==============================================+
| 19 | At a fixed code the cut-off followed the     | blocking | Every drain of the bias core and of its      | project row ``drift`` at every corner, with  |
|    | supply: -9% for -10% of vdd, and a part      |          | copies is held against vdd (low-voltage      | the trim at 27 C and 1.2 V; ``bias_supply``  |
|    | trimmed at 27 C and 1.2 V landed near 215    |          | cascodes and two regulated drains), so the   | bench                                        |
|    | MHz at ss_cold                               |          | unit currents move 0.33% at most from 1.08   |                                              |
|    |                                              |          | to 1.32 V                                    |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 20 | The code range was not centred: ff with bcs  | serious  | Code 0 near 330 MHz at tt on the extracted   | ``chain`` prints the found code and both     |
|    | passives ran out of codes (range_high)       |          | first biquad, and the steadier bias narrowed | range flags at every corner; crossing runs;  |
|    |                                              |          | the process spread to 0.85 to 1.20 of tt     | ``trim_span``                                |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 21 | The ssf_n and ssf_p Q fell by 12% from code  | serious  | C2 arrays with fewer fixed units than C1 (10 | ``trim_span`` on the extracted netlist at    |
|    | 0 to 15, so the ripple reached 1.6 dB at     |          | in ssf_n, 8 in ssf_p), so that the output    | every corner; ``chain`` prints the ripple at |
|    | code 0 and a Q rising with the code would    |          | node's own capacitance takes the place of    | codes 0 and 15                               |
|    | narrow the trim span                         |          | the rest, and wider C1 switches in ssf_n     |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 22 | The trim compression row compared a search   | serious  | The test-mode AC reference and the cut-off   | ``trim_compression``, ``drift``              |
|    | at 27 C with an AC run at the corner         |          | at the found code run at 27 C and 1.2 V like |                                              |
|    |                                              |          | the search; every other row at the corner    |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 23 | A full-scale 200 MHz tone compresses the     | serious  | None within 6 mW. Three attempts in the      | project row ``fullscale_compression``,       |
|    | sections by 4.3 dB at tt and 19 dB at        |          | failure notes reached 1.46 dB at tt and      | listed as missed                             |
|    | ss_cold                                      |          | broke headroom on the way; class-AB sections |                                              |
|    |                                              |          | are a change of architecture                 |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 24 | The peak-detector followers of 4 um2 spread  | serious  | Three AC-coupled gain stages with long tail  | rows ``detector_trip_mean`` and              |
|    | the trip by about 0.7 dB sigma, 2.7% of      |          | devices, PMOS valley followers at about 160  | ``detector_trip_3sigma``, 30 samples at tt   |
|    | cut-off, against 0.5 dB for 2 mV at the      |          | mV a side, and a comparator with a large     |                                              |
|    | comparator                                   |          | NMOS preamplifier (12 mV/dB at the           |                                              |
|    |                                              |          | comparator)                                  |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 25 | The detector tripped 3% of cut-off early,    | serious  | Divider ratio taken from the measured gain   | ``detector_trip_mean``; found code at tt     |
|    | because the divider assumed a passband gain  |          |                                              |                                              |
|    | of 0.9 where the filter has 0.797            |          |                                              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 26 | The search alone leaves the cut-off up to    | serious  | The divider places the trip 2% of cut-off    | ``detector_trip_mean`` (against that         |
|    | one step (5.5% at code 0) below its target,  |          | above the -3 dB point, half a step of the    | centre); ``trimmed_cutoff`` at every corner  |
|    | and the trimmed_cutoff rows add their signed |          | codes near 250 MHz                           | and the crossings                            |
|    | terms                                        |          |                                              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 27 | The operating point fell back to a transient | serious  | The new detector holds its nodes in normal   | failure note on the ss_cold operating        |
|    | one at ss_cold in six benches, and a latch   |          | mode, which cured five benches; the step     | point; listed                                |
|    | or loop could settle in a false state        |          | bench at code 0 in power-down stays, with    |                                              |
|    |                                              |          | the same figure as a direct operating point  |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

4 Review of the changed design
==============================

The changed design (production trim, supply-independent bias, code law with
fewer fixed C2 units, new detector with a centred trip, drawn first biquad
simulated from its merged extraction) was reviewed once from the
specification and the design alone. The review ran the chain with the logic
at ss_cold, ff_hot and two passive crossings, bias operating points, power,
start-up at ss_cold and power-down at ff_hot, and read the RTL and the
extracted arrays. It found no failing case. It named three figures that pass
with little margin, which the project follows as they stand:
``trim_compression`` at ss_cold (-0.194 dB against 0.2 dB), the drift at ss
with bcs passives, -40 C and 1.08 V (-2.91% against 3%), and the ripple at
code 0 at ff with wcs passives (0.94 dB against 1 dB, a code that the trim
does not reach there). It did not run the mismatch rows, wake, stability,
fullscale or noise, DRC and LVS, or the logic's benches and flow.

5 Review of the power-down and model changes
============================================

The changes for the power-down current with the logic joined (code driver
gated by en, comparator keeper on test, narrower or longer headers, a search
whose state is the trial code alone) and the Verilog-A model with its bench
were reviewed once from the specification and the changed design alone. The
review ran the pd, model and HD3 decks in ngspice at the locked corners,
every comparator threshold from 0 to 16 through the RTL in Icarus, and an
abort by a fall of test. It did not run the trim, detector, mismatch or
crossing benches, or wake at code 15.

+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #  | Failing case                                 | Severity | Fix or reason for none                       | Covered by                                   |
+====+==============================================+==========+==============================================+==============================================+
| 28 | The ssf_n header cut to 40 um dropped 47 mV  | serious  | Header of 80 um (24 mV at ss_cold): HD3 at   | ``hd3`` at every corner; the model bench     |
|    | at ss_cold and left M1 0.196 V of Vds. HD3   |          | ss_cold reads -54.1 dBc at code 0 and -67.9  | prints HD3 at codes 0 and 15; pd_current     |
|    | at ss_cold fell from -58.8 to -46.9 dBc at   |          | dBc at code 8 (model bench), and the pd      | at ff_hot                                    |
|    | the trimmed code, and to -41 dBc at 1.06 V   |          | bench reads 1.79 uA at ff_hot                |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 29 | The model was compared with the transistors  | minor    | The model bench also compares codes 3 and    | ``model_cutoff`` at every corner             |
|    | only at its fit codes 0 and 15 and at code   |          | 11, outside the fit                          |                                              |
|    | 8, so two of three points measured fit       |          |                                              |                                              |
|    | quality alone                                |          |                                              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 30 | The HD3 coefficient was fitted at code 8     | minor    | k3 is fitted at codes 0 and 15 and follows   | the model bench prints HD3 and k3 at codes 0 |
|    | only, about 4 dB optimistic at code 0 at     |          | the code between                             | and 15                                       |
|    | ss_cold                                      |          |                                              |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 31 | The pd bench holds the reset code 6, while a | minor    | None needed: every switch opens in           | pd bench at the reset code; the difference   |
|    | part holds its trimmed code; code 15 read    |          | power-down, so only the logic's state        | is stated in the datasheet                   |
|    | 45 nA more                                   |          | changes with the code                        |                                              |
+----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

It found no failing case in the power-down paths of the buffer, rectifier
and comparator, in the code driver at code 8, or in the search, whose
results matched the smallest code below the reference at every threshold.

6 Review of the finished specification
======================================

Sections 4 and 5 of the design review of the plan read the finished
specification for what its runs do not show, and worked the steps beyond it
through by hand. Their findings 24 to 43 are numbered 32 to 51 here. The
findings on the drawn first biquad and its extraction (32 to 35, 48 and 49)
are covered by its redraw in the next step, and the model's compression (51)
by a later one; they are listed in signoff/pending until then.

+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #    | Failing case                                 | Severity | Fix or reason for none                       | Covered by                                   |
+======+==============================================+==========+==============================================+==============================================+
| 32   | Wire resistance of the drawn first biquad:   | blocking | Not fixed in this step. The redraw of the    | the rc row of the drawn sections, with a     |
|      | 58 to 105 ohm of Metal3 trunk lie in series  |          | first biquad with its arrays beside the      | planted narrow-strap fault, in the next step |
|      | with C1, C2 and CZ, and the section alone    |          | devices comes next                           | (listed in signoff/pending)                  |
|      | falls from 208 to 143 MHz at code 0 with rc  |          |                                              |                                              |
|      | extraction (tt)                              |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 33   | The 320 sources of each M4 return to vss     | serious  | Not fixed in this step; supply straps as     | the same rc row, next step                   |
|      | over one 29 ohm strap                        |          | wide as the rows on the redraw               |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 34   | Merging fingers drops the kit's per-finger   | serious  | Not fixed in this step; a merge into equal   | a recorded run of the merged and Magic's own |
|      | fringe capacitance, and the merged netlist   |          | fingers with m and a corrected note come     | netlist on the span bench, next step         |
|      | reads the cut-off 1.1% high at code 0; the   |          | with the redraw                              |                                              |
|      | failure note on extraction states the cause  |          |                                              |                                              |
|      | the other way round                          |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 35   | The two sides of the drawn first biquad sit  | serious  | Not fixed in this step; same island          | reading the layout at the next review;       |
|      | in different diffusion surroundings, and bit |          | structure, dummies, split header and bit 0   | offset row                                   |
|      | 0 of each array is split to opposite edges   |          | at the array centre on the redraw            |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 36   | The ssf_p follower cascodes sat in triode    | serious  | The cascode is gone: M1 drains straight to   | row headroom (50 mV) at every corner         |
|      | (-89 mV at ff_hot), so Q moved with the      |          | X, and the X sink is cascoded instead, so Q  |                                              |
|      | corner                                       |          | holds (1.69 at codes 0, 6 and 15, tt, AC     |                                              |
|      |                                              |          | fits of the chain)                           |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 37   | The ssf_p C1 switches had their sources on X | serious  | PMOS switches on the output side, driven by  | rows ripple_code0 and ripple_code15 at every |
|      | and reached 194 ohm at ss_cold, with 0.64 dB |          | complement lines sb0 to sb3 from the code    | corner                                       |
|      | of peaking at code 15                        |          | driver                                       |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 38   | Bias devices in triode at ff_hot and tt, one | serious  | Bias resized, every device meant to be       | row headroom                                 |
|      | with 3 mV of margin at ss_cold               |          | saturated has 50 mV or more at every corner  |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 39   | The dc, wake and step benches at ss_cold     | serious  | Node X of ssf_p was set by leakage alone in  | no "Transient op" in any bench log of the    |
|      | fell back to a transient operating point,    |          | power-down. Small NMOS clamps on enb hold it | sign-off run (grep in CI log reading);       |
|      | while the note said the case was closed      |          | low, and the note is corrected               | failure note on the operating point at       |
|      |                                              |          |                                              | ss_cold                                      |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 40   | At 200 MHz a tone saturates near 0.21 Vppd,  | blocking | Both sections in class AB (see findings 46   | rows fullscale_compression, im3_upper at     |
|      | and two tones give IM3 of -26 dBc near 100   | for use  | and 47)                                      | every corner, at the code a trim at 27 C and |
|      | MHz and -18 dBc near 190 MHz                 |          |                                              | 1.2 V finds                                  |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 41   | Close-in IM3 15 dB above a cubic, with a     | serious  | Partly mended. The ssf_p follower lost       | row im3_close at every corner                |
|      | beat at the spacing from a shared node       |          | headroom under its cascode, which was        |                                              |
|      |                                              |          | removed. The differential beat is -101 dBc   |                                              |
|      |                                              |          | at tt and -76 dBc at ff_hot (im3_close       |                                              |
|      |                                              |          | bench); what is left follows the envelope on |                                              |
|      |                                              |          | the common mode of the section outputs (0.48 |                                              |
|      |                                              |          | mV at the ssf_p outputs at ff_hot), while    |                                              |
|      |                                              |          | every shared bias node carries 0.06 mV or    |                                              |
|      |                                              |          | less (transient at 25 and 27.5 MHz, copy of  |                                              |
|      |                                              |          | the project)                                 |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 42   | The output common mode follows the supply    | serious  | Not mended. The path is node X of ssf_n: the | rows supply_cm_100, supply_dm_25 and         |
|      | (-3.8 dB at 100 MHz), and mismatch turns it  |          | class-AB gates of M3 hold still while vdd2   | supply_dm_100 (supply bench)                 |
|      | into -39 dB differential                     |          | moves, and M2 makes X follow vdd2. Three     |                                              |
|      |                                              |          | attempts are recorded in the failure note on |                                              |
|      |                                              |          | supply and common mode                       |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 43   | Power where the poles do not need it,        | minor    | The ssf_n shunt now runs at gm2 4.9 mS (was  | row active_power; headroom printout          |
|      | comments with other figures than the         |          | 9.6), the freed current went to the class-AB |                                              |
|      | operating point                              |          | devices; comments taken from the operating   |                                              |
|      |                                              |          | point                                        |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 44   | The detector bench took 8 to 11 minutes a    | minor    | Three 400 ns runs of the test path; the      | row detector_common_mode; CI time            |
|      | corner for a figure that is zero by          |          | bench fails with the rectifier coupling      |                                              |
|      | construction                                 |          | shorted (-0.18 dB)                           |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 45   | Bit 3 of the code driver was never run at    | minor    | The switch_drive bench runs it in the chain: | switch_drive bench at every corner           |
|      | its load of about 1.2 pF                     |          | 1.6 ns at ss_cold, so the bit-0 sizes serve  |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 46   | Class A cannot carry full scale in ssf_n at  | serious  | ssf_n drives X (M3) and the sinks (M4) from  | fullscale_compression; headroom; the ssf_n   |
|      | ss_cold                                      |          | the signal through capacitors, with M1       | output at 0.27 V at ss_cold (op)             |
|      |                                              |          | behind an attenuating level shift            |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 47   | The ssf_p shunt clips, and a class-A cure    | serious  | Push devices M7 from vdd with gates AC-      | fullscale_compression, headroom, ripple rows |
|      | lifts X into the follower                    |          | coupled from X, and the shunt M2 behind a    |                                              |
|      |                                              |          | 0.44 V level shift; X at 0.43 V at ss_cold   |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 48   | Judging the drawn sections on rc extraction  | budget   | Not in this step; the rc row runs at tt in   | CI time, next step                           |
|      | at every corner costs more than CI has       |          | CI and the rest is a recorded make target,   |                                              |
|      |                                              |          | with the redraw                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 49   | A cut-off row cannot see the Q that wire     | limits   | Not in this step; f0 and Q fitted on rc and  | that row in the section configuration, next  |
|      | resistance costs ssf_p                       |          | capacitance-only extractions of the same     | step                                         |
|      |                                              |          | layout, each within 1%                       |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 50   | The power-down budget was stale              | budget   | New devices on the supply run at L = 0.3 um  | row pd_current at ff_hot                     |
|      |                                              |          | or behind a header; the pd bench reads the   |                                              |
|      |                                              |          | whole figure                                 |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 51   | The model cannot show band-edge compression  | serious  | Not in this step; it follows once the class- | a model row on compression at 200 MHz, in a  |
|      |                                              | for chip | AB sections settle                           | later step (listed in signoff/pending)       |
|      |                                              | use      |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

7 Review of the class-AB sections
=================================

The change of both sections to class AB (ssf_n with M3 and M4 driven through
capacitors, ssf_p with push devices, a level-shifted shunt and a cascoded X
sink) and the resized bias were reviewed once, from the specification and
the changed cells alone. The review ran ngspice decks of its own: operating
points at eleven crossings of process, supply, temperature and passives,
power-down current, wake, the response at every code, 200 MHz compression and
two-tone runs at five crossings, 40 mismatch samples of the offset at tt, and
the common-mode gain from the input. It did not run loop gain of the SSF
loops, start-up on a supply ramp, noise, supply rejection, the test path or
any extracted layout. Figures in the table name its crossings (ff_hot_lo and
ss_hot_lo are 85 C at 1.08 V).

+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #    | Failing case                                 | Severity | Fix or reason for none                       | Covered by                                   |
+======+==============================================+==========+==============================================+==============================================+
| 52   | At 1.32 V and -40 C the power-down tie of    | blocking | The tie is driven by an inverter on enb. M7  | the crossing ff_cold_high of make crossings  |
|      | the ssf_p push replica turned on while       |          | carries 410 uA and X sits at 0.38 V at ff,   | (chain, dc, wake, fullscale), outside CI     |
|      | running: its gate node came from a pair      |          | -40 C and 1.32 V, and 340 uA at tt (op, copy |                                              |
|      | ratioed on vbp. M7 fell to 8 nA, X to 0.06   |          | of the project)                              |                                              |
|      | V, and no code reached 250 MHz (ff, bcs)     |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 53   | Compression at 200 MHz above 1 dB at 85 C    | serious  | Partly fixed by 59: 0.87 dB at ff with bcs   | row fullscale_compression at the locked      |
|      | and 1.08 V: 2.4 dB at ff, 2.1 dB at ss, with |          | passives, 0.81 dB at ss with wcs passives,   | corners; the fullscale bench at the          |
|      | the ssf_p follower 117 mV into triode at the |          | 1.67 dB at ss with bcs passives (fullscale   | crossings of make crossings; listed in       |
|      | peaks and M9 out of saturation at rest by 24 |          | bench, make crossings)                       | signoff/pending                              |
|      | to 28 mV                                     |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 54   | The two-tone IM3 intents are missed: -27.2   | serious  | Not fixed, same cause as 53; failure note on | rows im3_upper and im3_close                 |
|      | dBc at tt near 0.75 of the cut-off, -47.8    |          | upper-passband IM3                           |                                              |
|      | dBc near 25 MHz at 85 C and 1.08 V           |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 55   | The offset sigma at the pins is 3.58 mV over | serious  | None in this step; the row holds over its 30 | row offset                                   |
|      | 40 samples at tt (worst 9.3 mV), too close   |          | samples (sign-off run). The mean-current     |                                              |
|      | to 4 mV to call; X of ssf_p spreads by 12.6  |          | loop of 53 would also pin X                  |                                              |
|      | mV from M7 against M2                        |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 56   | The cross-coupling of M3 in ssf_n from the   | minor    | Not fixed; it is also the supply path of     | rows supply_cm_100 and supply_dm_25; listed  |
|      | opposite output gives positive common-mode   |          | finding 42, see the failure note on supply   | in signoff/pending                           |
|      | feedback; the common-mode gain from the      |          | and common mode                              |                                              |
|      | input peaks at 3.5 to 4 near 21 MHz          |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 57   | The bottom plates of the off C1 units of     | minor    | Not fixed; a high-value resistor from each   | listed in signoff/pending; the drawn ssf_p   |
|      | ssf_p are set by leakage, and at full scale  |          | off bottom plate to its top plate would hold | in the next step                             |
|      | they swing above vdd (1.217 V at 1.08 V),    |          | it at the level of X                         |                                              |
|      | which forward-biases the switch drains       |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| 58   | M9 of ssf_p (the level-shift source) is out  | minor    | Fixed by 59                                  | the crossing configuration, row              |
|      | of saturation by 24 to 28 mV at rest at 1.08 |          |                                              | trimmed_cutoff                               |
|      | V and 85 C                                   |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

It found the bias points of ssf_n, the ssf_p output common mode (6 to 52 mV
above its input), the active power (4.7 mW at tt), the power-down current
(0.96 uA at ff_hot), the wake (within 120 ns at every corner it ran) and the
response over all sixteen codes sound.

8 Faults found at the crossings
===============================

This fault was found by a crossing run after the reviews.

+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #    | Failing case                                 | Severity | Fix or reason for none                       | Covered by                                   |
+======+==============================================+==========+==============================================+==============================================+
| 59   | At 85 C and 1.08 V on ss with bcs passives   | blocking | M2 widened, shift cut; failure note on the   | the crossing configuration, rows             |
|      | the trimmed chain read 200.6 MHz and 2.67 dB |          | level shift of ssf_p                         | trimmed_cutoff and ripple                    |
|      | of ripple, M9 out of saturation              |          |                                              |                                              |
+------+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
