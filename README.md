# maulband

maulband is a differential fourth-order elliptic low-pass filter for the transmit baseband of a duty-cycled wideband radio on IHP SG13G2. It holds a 250 MHz cut-off after a production trim, with transmission zeros near 0.8 and 1 GHz that clear the DAC images, and it powers down between bursts. Two super-source-follower (SSF) biquads are cascaded: `ssf_n` has NMOS followers and shifts the level down by one Vgs, `ssf_p` has PMOS followers and shifts it back. Both run in class AB, so that a full-scale signal reaches the upper passband: in ssf_n the source of node X and the output sinks are driven from the signal through capacitors, and in ssf_p push devices from vdd, their gates coupled from X, share the output current with a level-shifted shunt. A source-follower buffer drives the mixer, a constant-gm bias on one rppd resistor sets every current, and in test mode a detector and the trim logic search a 4-bit capacitor code for the cut-off. A Verilog-A model, fitted to the transistors at each corner, carries the chip-level simulations.

This README is the datasheet of the IP. The first biquad `ssf_n` is drawn, and every bench simulates its extracted layout with the fingers merged. Every other block is simulated from its schematic with estimated wire loads. Each figure below names its source (model, schematic with ssf_n extracted, or extracted alone) and its run.

## 1 Block diagram

```
 inp/inn --+--[atten]--+--> ssf_n --> ssf_p --+--> buffer --> outp/outn (mixer)
 0.8 V CM  |   test    |   (N in)    (P in)   |            250 fF a side, 2 kohm across
           |           |     ^ s[3:0] ^       |
           |           +--> divider -> rectifier (reference)   rectifier (filter) <--+
           |                              +--> comparator <--+
           |                                       |
           |                                      cmp --> trim logic --> cap[3:0] --> code_driver
 bias (rppd, en, level-sensing start-up) --> vbn, vbp, enb to every block
```

## 2 Pins

The IP has these pins. The analog subcircuit `maulband` (`cells/maulband.sp`) holds every pin but the logic's, takes `cap[3:0]` from the logic and gives it `cmp`.

| Pin | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, analog and logic |
| inp, inn | in | DAC output, 0.8 V common mode, 200 ohm source on each leg |
| outp, outn | out | to the mixer, about 0.35 V common mode |
| en | in | 1 active, 0 powers down every analog bias and opens every array switch |
| test | in | 1 switches in the attenuator and divider and powers the detector |
| clk | in | trim clock, 20 MHz |
| rst_n | in | logic reset, active low, loads code 6 |
| start | in | a rising edge starts a search, high for at least two rising edges of clk |
| code_in[3:0], load | in | stored trim code, captured on a rising edge of clk while load is high; load must be held for at least two rising edges, so clk must run while loading |
| code[3:0] | out | code register, kept through power-down; it sets the arrays while en is high |
| done, range_low, range_high | out | search finished; result at code 0; no code reached the reference |

## 3 Operating conditions

The part is trimmed once, on the tester at 27 C and 1.2 V, and then holds its rows with that code over the whole range below. The locked sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.8 V, 200 ohm source on each leg |
| Load | 250 fF on each output, 2 kohm across |
| Trim clock | 20 MHz |

One crossing inside this range misses a row of the specification: on ss transistors with bcs passives at 85 C and 1.08 V, HD3 at 25 MHz is -38.3 dBc against -40 dBc (crossing configuration, section 8). The cut-off and ripple are met there.

## 4 Results

Every figure in this table comes from one sign-off run on 2026-12-23 at 23:10 UTC (`signoff run signoff/maulband.toml`, the design as it stands here), except trim_span, which comes from `signoff run signoff/ssf_n.toml` at 08:30 UTC on the same ssf_n. The maulband run ended in SIGNOFF FAIL with every locked row met: the project rows that failed are all on the pending list (section 10), and the list still held fullscale_compression, which the run met and which has since been taken off it. The ssf_n run ended in SIGNOFF PASS. "Schematic" means every block from its schematic with ssf_n extracted, "extracted" ssf_n alone from its layout, "model" the Verilog-A model against the schematic, "RTL" and "gates" the logic's own benches and flow. The worst corner is the one nearest its limit. Rows marked "project" are the project's own.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| function_typical, image rejection after trim | >= 20 dB | 56.0 dB | | schematic | met |
| function, image rejection after trim | >= 20 dB | 56.0 dB | 54.6 dB (ss_cold) | schematic | met |
| ripple to 0.8 of the trimmed cut-off | <= 1 dB | 0.29 dB | 0.34 dB (ff_hot) | schematic | met |
| rejection, 750 MHz to 2 GHz | >= 20 dB | 49.7 dB | 48.5 dB (ss_cold) | schematic | met |
| hd3, 0.3 Vppd out, 25 MHz | <= -40 dBc | -60.9 dBc | -55.8 dBc (ss_cold) | schematic | met |
| offset, sigma of 30 mismatch samples | <= 4 mV | 3.16 mV | | schematic | met |
| cm_shift, ssf_p output less input CM | +-100 mV | 38.5 mV | 39.8 mV (ss_cold) | schematic | met |
| trimmed_cutoff, trim at 27 C and 1.2 V | 225 to 275 MHz | 251.0 MHz | 244.9 MHz (ss_cold) | schematic | met |
| trim_span, ssf_n alone | >= 1.70 | 1.789 | 1.766 (ff_hot) | extracted | met |
| wake, enable to 0.5 dB at 25 MHz | <= 150 ns | 75.1 ns | 110.1 ns (ss_cold) | schematic | met |
| wake_stretch | <= 50 ns | 75.1 ns | 110.1 ns (ss_cold) | schematic | stretch, missed |
| pd_current, analog and logic | <= 2 uA | | 1.76 uA (ff_hot) | schematic and gates | met |
| active_power | <= 6 mW | 4.69 mW | | schematic | met |
| stability, 20 mV step at code 0 | <= 50 ns | 8.8 ns | 10.4 ns (ss_cold) | schematic | met |
| startup, latest of edge, pulses and ramp | <= 100 ns | 71.3 ns | 71.3 ns (tt) | schematic | met |
| model_cutoff, codes 0, 3, 8, 11 and 15 | <= 3 % | 1.11 % | 1.25 % (ff_hot) | model | met |
| noise_stretch, 1 to 250 MHz | <= 250 uVrms | 177.9 uVrms | 188.3 uVrms (ff_hot) | schematic, .noise | stretch, met |
| logic_bench failures | 0 | 0 | | RTL | met |
| logic_reset unknown outputs | 0 | 0 | | RTL | met |
| flow_routed violations | 0 | 0 | | gates, routed | met |
| flow_setup_slow / fast | >= 0 ns | 28.55 / 29.25 ns | | gates, routed | met |
| flow_hold_slow / fast | >= 0 ns | 0.387 / 0.133 ns | | gates, routed | met |
| flow_derate | >= 5 % | 5 % | | gates, routed | met |
| drift at the held code (project) | +-3 % | 0 % | -3.77 % (ss_cold) | schematic | missed |
| detector_trip_mean (project) | +-1 % | 0.53 % | | schematic | met |
| detector_trip_3sigma (project) | <= 2 % | 1.64 % | | schematic | met |
| detector_common_mode (project) | +-0.1 dB | 0.000 dB | 0.000 dB | schematic | met |
| trim_compression (project) | +-0.2 dB | -0.065 dB | -0.065 dB (tt) | schematic | met |
| pd_held_code (project) | 6 | | 6 (ff_hot) | schematic and gates | met |
| fullscale_compression, 200 MHz (project) | <= 1 dB | 0.52 dB | 0.95 dB (ss_cold) | schematic | met |
| im3_upper, 180 and 190 MHz (project) | <= -30 dBc | -27.2 dBc | -22.0 dBc (ss_cold) | schematic | missed |
| im3_close, 25 and 27.5 MHz (project) | <= -55 dBc | -61.3 dBc | -57.5 dBc (ss_cold) | schematic | met |
| headroom, least vds - vdsat (project) | >= 50 mV | 86.3 mV | 53.7 mV (ff_hot) | schematic | met |
| ripple_code0 (project) | <= 1 dB | 0.33 dB | 0.36 dB (ff_hot) | schematic | met |
| ripple_code15 (project) | <= 1 dB | 0.35 dB | 0.38 dB (ff_hot) | schematic | met |
| supply_dm_25, every one of 30 samples (project) | >= 40 dB | | 26.6 dB (tt, sample 8) | schematic | missed |
| supply_dm_100, every one of 30 samples (project) | >= 35 dB | | 29.3 dB (tt, sample 8) | schematic | missed |
| supply_cm_100 (project) | >= 10 dB | 0.2 dB | -0.5 dB (ff_hot) | schematic | missed |

The trimmed cut-off is 244.9 MHz at ss_cold and 253.8 MHz at ff_hot. The power-down figure is the whole IP at the reset code 6, with the trim logic as the kit's standard cells (about 0.82 uA) beside the analog part (0.93 uA, model bench's wake run before the edge). Every array switch opens in power-down, so only the logic's share moves with the held code (about 45 nA more at code 15).

The five planted faults are each caught (the maulband run's three, the ssf_n run's one and the crossing configuration's one): the search decision inverted fails logic_bench, the bit-0 units of ssf_n drawn open fail LVS, the start-up sense device ten times too wide fails startup, the first biquad's code bus reversed fails model_cutoff (the model's law, fitted at codes 0 and 15, no longer holds at code 8), and the shunt M2 of ssf_p at half its width fails the ripple row of the crossing configuration.

### 4.1 Linearity

A transmit signal fills the whole passband, so linearity is judged up to the band edge, each time at the code that an AC search at 27 C and 1.2 V on the corner's process and passives finds nearest 250 MHz, with the tones sized at the output from the corner's small-signal gain (`fullscale`, `im3_upper` and `im3_close` benches). The figure shows the compression of one tone of 0.3 Vppd at the output and the worse third-order product of two tones of 0.15 Vppd each, 10 MHz apart, over frequency at tt (`linearity_sweep` bench, fresh run by `make plots`, schematic with ssf_n extracted).

![Linearity at tt](doc/linearity.png)

The table gives the rows at each corner (sign-off run above). The beat of the close pair at the spacing, the sign of an envelope on a node that both sides share, is -70.9 dBc at tt, -64.4 dBc at ss_cold and -77.2 dBc at ff_hot.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Compression at 200 MHz, 0.3 Vppd out | 0.52 dB | 0.95 dB | 0.55 dB | 1 dB |
| IM3, 180 and 190 MHz, 0.15 Vppd each | -27.2 dBc | -22.0 dBc | -30.1 dBc | -30 dBc |
| IM3, 25 and 27.5 MHz, 0.15 Vppd each | -61.3 dBc | -57.5 dBc | -57.9 dBc | -55 dBc |
| HD3 at 25 MHz, 0.3 Vppd out | -60.9 dBc | -55.8 dBc | -56.7 dBc | -40 dBc |

The IM3 of the upper pair is still missed at tt and ss_cold; the failure note on upper-passband IM3 gives the cause and the attempts.

### 4.2 Power by block

The supply current splits as follows at tt (operating point at code 7 with each block on its own supply source, copy of the project, every block from its schematic). The sum, 3.95 mA or 4.74 mW, is a little above the power bench's transient figure of 4.69 mW (sign-off run); the split was taken before the shunt M2 of ssf_p was widened, which does not move its current.

| Block | Current | Power |
|---|---|---|
| bias | 0.13 mA | 0.16 mW |
| ssf_n | 1.10 mA | 1.32 mW |
| ssf_p | 1.50 mA | 1.80 mW |
| buffer | 1.21 mA | 1.45 mW |
| code driver, attenuator, detector | below 1 uA | |

## 5 Trim

In test mode the tester drives 0.3 Vppd at 250 MHz. A switched rppd shunt attenuates it at the pins, a divider taps the reference, and two AC-coupled rectifiers (three gain stages and a valley follower each) feed a comparator whose output `cmp` is high when the filter output lies below the reference. The logic binary-searches the smallest code whose output falls below the reference, starting at code 8, in at most five trials of 400 ns. Each trial code sits at one place in the search tree, so the trial code alone holds the search state. The divider (ratio 0.628, set for the gain of the class-AB sections) places the trip 2% of cut-off above the -3 dB point, half a code step near 250 MHz, so that the search errs by at most half a step either way. The tester should wait 1 us after `test` rises before the start edge, because the detector's tail gates settle onto the bias line. The stored code is loaded later through `code_in` and `load`.

The figure shows the search at tt from a fresh run of the chain bench (`make plots`, schematic with ssf_n extracted).

![Trim search at tt](doc/trim_search.png)

The code scales each capacitor array as fixed units plus 1, 2, 4 and 8 switched units. At tt the cut-off runs from 330.6 MHz at code 0 to 188.3 MHz at code 15 (model bench, sign-off run, schematic), a step of about 5% at code 0 and 3% at code 15. The trim budget below is built from measured terms, each named with its run; the terms add with their signs, because the trimmed_cutoff rows are single runs.

| Term | Figure | Run |
|---|---|---|
| Code step, centred | -3.0 to +2.0% at code 2 (ss), -1.5 to +2.0% at code 10 (ff) | step law at tt; the centre from the divider |
| Detector, mean | 0.53% | `detector_trip`, 30 samples, tt, sign-off run |
| Detector, three sigma | 1.64% | same run |
| Compression of the trim tone | -0.062 to -0.065 dB, about +0.3% | `chain`, trim_gain_error_db, sign-off run |
| Drift at the held code | -3.77% (ss_cold), +1.10% (ff_hot) | `chain`, sign-off run |
| Found code and cut-off | tt: 6, 251.0 MHz; ss_cold: 2, 244.9 MHz (254.5 MHz at 27 C and 1.2 V); ff_hot: 11, 253.8 MHz | `chain`, sign-off run |

No search ended on a range flag at any corner, and every one kept at least one spare code at each end.

## 6 Power-down and wake

When `en` is low every bias line goes to its off rail, PMOS headers cut the shunts of ssf_n and the buffer's drains, and the code driver opens every array switch, so that no switch gate draws tunnelling current. The logic stays powered and keeps its code. The pd bench starts in power-down, resets the logic, stops the clock and reads the current after it settles. Its 1.76 uA at ff_hot (sign-off run) splits into about 0.82 uA for the logic's 22 flip-flops and 89 other cells, and 0.93 uA for the analog part, mainly the off current sources of both sections and the ssf_n header. The class-AB devices that stay on the supply in power-down (the ssf_p push replica, its tie and the X clamps) sit behind the bias lines or run at L = 0.3 um, and the clamps hold X of ssf_p at vss so that the operating point converges directly. The failure note on power-down leakage gives the paths and the three attempts that led here.

The wake figure shows the output after the enable edge at tt (wake bench, fresh run by `make plots`, schematic). The output is within 0.5 dB of its settled tone 75.1 ns after the edge at tt, 110.1 ns at ss_cold and 54.2 ns at ff_hot (sign-off run). The class-AB gate networks set it: their bias resistors and the push replica current were sized for it.

![Wake at tt](doc/wake.png)

## 7 Chip-level model

`model/maulband.va` (OpenVAF, continuous time only) holds each section as two integrators with its f0, Q, zero fz, zero damping dz and DC gain k, in the form k (w0/wz)^2 (s^2 + s wz dz + wz^2) / (s^2 + s w0/Q + w0^2). The code arrives on four inputs, and each period (1/f0, 1/fz) is linear in the code between its fits at codes 0 and 15, because the switched units add capacitance in proportion to the code. The buffer is a gain with a cubic term, y - k3 y^3, whose k3 is fitted at codes 0 and 15 from the measured HD3. A first-order envelope on `en` carries the wake time constant, and the supply current follows the envelope between its power-down and active values. In test mode the model's detector compares full-wave levels of input and output and drives `cmp` for the trim logic.

The model bench (`benches/model.tcl`) runs at each corner through the sign-off header: AC of the chain at codes 0, 3, 8, 11 and 15, with each section fitted from 10 to 800 MHz at codes 0, 8 and 15, a 25 MHz tone at 0.3 and 0.15 Vppd output at codes 0 and 15, and the wake transient. It then runs the model with those parameters and compares the -3 dB cut-offs. The table gives the fitted parameters at code 0 and 15 and the comparison (sign-off run).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ssf_n f0, code 0 / 15 | 275.6 / 165.8 MHz | 227.6 / 136.1 MHz | 328.7 / 199.3 MHz |
| ssf_n Q, code 0 / 15 | 0.660 / 0.610 | 0.640 / 0.590 | 0.678 / 0.624 |
| ssf_n fz, code 0 / 15 | 833 / 562 MHz | 722 / 469 MHz | 944 / 666 MHz |
| ssf_p f0, code 0 / 15 | 331.5 / 184.9 MHz | 271.2 / 149.0 MHz | 397.7 / 225.4 MHz |
| ssf_p Q, code 0 / 15 | 1.650 / 1.579 | 1.670 / 1.594 | 1.589 / 1.536 |
| ssf_p fz, code 0 / 15 | 1108 / 834 MHz | 927 / 692 MHz | 1282 / 971 MHz |
| buffer gain | 0.771 | 0.761 | 0.782 |
| k3, code 0 / 15 | 0.128 / 0.256 V^-2 | 0.240 / 0.726 V^-2 | 0.242 / 0.270 V^-2 |
| wake time constant | 26.6 ns | 39.0 ns | 19.2 ns |
| supply current, active | 3.95 mA | 2.46 mA | 5.73 mA |
| model cut-off error, worst of five codes | 1.11% (code 8) | 1.16% (code 0) | 1.25% (code 8) |

The model's power-down current comes from the first 100 ns of the wake run, before the enable edge, with the analog part alone. It reads 0.93 uA at ff_hot and a few nA at the other corners (-9 nA at ss_cold, where the nodes are still settling), so the pd bench is the figure to use.

The figure compares the transistors (solid) and the model (dashed) at codes 0, 8 and 15 at tt (model bench, fresh run by `make plots`). The model's ripple and rejection are printed beside the transistors' at every compared code; at tt (sign-off run) the model reads a ripple of 0.56 dB at code 0 against 0.33 dB, and a rejection of 47.5 dB at code 8 against 50.4 dB.

![Response over codes at tt](doc/response_codes.png)

The model carries the sweeps over all sixteen codes (`make sweep`, recorded in `doc/sweep.rst` with its figure). With the parameters of each corner's model bench (run of 2026-12-24), the worst ripple is 0.59 dB (tt), 0.54 dB (ss_cold) and 0.68 dB (ff_hot), and the worst rejection 44.0 dB, 44.2 dB and 34.1 dB, each at code 0; every code meets the specification's ripple and rejection. The same target runs the trim logic through d_cosim against the model, with its capacitances scaled so that the right answer is each code in turn, and every one of the sixteen searches ends on its code.

## 8 Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the ranges allow by `make crossings`: ff at 85 C and 1.08 V, ss at 85 C and 1.08 V with either passive corner, ss with bcs passives at -40 C and 1.08 V, ff with wcs passives at 85 C and 1.32 V, ff at -40 C and 1.32 V and tt with each passive corner. The record, with its run, is in `doc/crossings.rst`.

The crossing with the least room, ss transistors with bcs passives at 85 C and 1.08 V, is also kept in CI by its own configuration (`signoff run signoff/crossing.toml`), which trims the chain at 27 C and 1.2 V on that process and passives, holds the code at the crossing and judges the chain's rows of the specification there. Its run of 2026-12-23 (schematic with ssf_n extracted) gives the figures below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| trimmed_cutoff, code 8 held | 225 to 275 MHz | 243.7 MHz | met |
| ripple to 0.8 of the cut-off | <= 1 dB | 0.42 dB | met |
| function, image rejection | >= 20 dB | 55.0 dB | met |
| rejection, 750 MHz to 2 GHz | >= 20 dB | 49.4 dB | met |
| hd3, 0.3 Vppd out, 25 MHz | <= -40 dBc | -38.3 dBc | missed |

HD3 is missed at that crossing alone: ssf_n gives -44 dBc at its output there, and the push devices of ssf_p keep 49 mV of drain margin at rest against a swing of about 95 mV a side. Every other locked row is met at every crossing (`make crossings` of 2026-12-23, 23:27 UTC, schematic with ssf_n extracted). The figures nearest their limits are HD3 of -45.7 dBc (ss with wcs passives at 85 C and 1.08 V), a cut-off of 243.1 MHz (ff at 85 C and 1.08 V) and a ripple of 0.50 dB (ff at -40 C and 1.32 V). Of the project rows, the drift is missed at four crossings (-4.75% at worst, ss with bcs passives at 85 C) and the 200 MHz compression at ss with bcs passives (1.67 dB at 85 C, 1.11 dB at -40 C). The wake stretch row is missed at every crossing. The model and pd benches were not run at the crossings.

## 9 Layout of the first biquad

`ssf_n` is drawn by one KLayout Python script (`layout/ssf_n.py`) from the kit's parametric cells, because KLayout has no Tcl binding. The followers, sinks, shunts and M3 sources of the two sides are interdigitated in shared rows with dummies at their ends, the header is split between both ends of the shunt row, and the replica XM6 sits in the second M3 row. The rppd resistors lie in matched P and N rows, the input common-mode resistors as two halves in series. The single capacitors form one row between the devices and the arrays, its N half a mirror of its P half, and each of the three capacitor arrays places the P and N units in a common-centroid pattern inside a ring of dummy units. The cell is 206.1 um by 466.9 um (96,226 um2 with its rings), with 19,562 um2 of MIM. It is clean in the kit's DRC and matches in LVS, and trim_span reads 1.766 to 1.826 over the three corners (`signoff run signoff/ssf_n.toml`, extracted). The picture is drawn from a fresh GDS by `make layout-picture`.

![Layout of ssf_n](doc/ssf_n_layout.png)

## 10 Rows still missed

The pending list `signoff/pending` holds every open row and every part not built yet, each with its reason, and CI prints it. Every locked row of the specification is met at the locked corners. The project rows below are open, each with three or more attempts recorded in its failure note, and so is HD3 at the one crossing of section 8, which has had no attempt yet.

| Row | Limit | Figure (sign-off run) | Cause and note |
|---|---|---|---|
| im3_upper | <= -30 dBc | -22.0 dBc (ss_cold), -27.2 dBc (tt) | X of ssf_p lifts under signal and its follower reaches triode at the peaks; failure note on upper-passband IM3 |
| drift | +-3 % | -3.77 % (ss_cold) | the push devices of ssf_p lose gm at 1.08 V; note on cut-off drift at low supply |
| supply_cm_100 | >= 10 dB | -0.5 dB (ff_hot) | node X of ssf_n follows vdd; failure note on supply and common mode |
| supply_dm_25, supply_dm_100 | >= 40 dB, >= 35 dB | 26.6 dB, 29.3 dB (tt, worst of 30 samples) | the same common mode, turned differential by mismatch and by the uneven wiring of the drawn first biquad |
| hd3 of the crossing configuration | <= -40 dBc | -38.3 dBc (ss, bcs, 85 C, 1.08 V) | ssf_n and the drain room of the ssf_p push devices at low supply; failure note on the level shift of ssf_p |
| wake_stretch | <= 50 ns | 110.1 ns (ss_cold) | a stretch row, which gates nothing |

The list also names what is not built yet: the drawn second biquad with its configuration (trim_span of ssf_p alone), the redraw of the first biquad with its rc row (findings 32 to 35, 48 and 49 of the design review), the model's band-edge compression (finding 51), the bound of 0.8 of the quiescent current at full scale, the bottom plates of the off C1 units of ssf_p (finding 57) and the 200 MHz compression on ss with bcs passives at 1.08 V (finding 53).

## 11 Use

The main job builds the d_cosim library, the model, the layout and its extraction, runs the typical chain (production trim, tone and image, AC and HD3) and prints its table:

    make

The tests that CI runs (unit tests of the measurement code, the d_cosim and model builds, the logic's gate netlist, the layout and its extraction, and `signoff run` on every configuration in `signoff/`):

    make check

`.ci/run` installs what it uses and calls `make check`. Outside CI:

| Target | Does |
|---|---|
| `make sweep` | fits the model at the three corners, records its ripple, rejection and trim search over every code in `doc/sweep.rst` |
| `make plots` | runs the chain, wake, model and linearity sweep benches afresh at tt into `build/plots/` and draws the figures of this datasheet in `doc/` with gnuplot, then the layout picture |
| `make crossings` | runs the crossing corners |
| `make layout`, `make layout-picture` | writes `build/layout/ssf_n.gds`, draws the layout picture |

For a chip-level simulation, compile the model (`make model`, which writes `build/model/maulband.osdi`), load it with `osdi` in `.spiceinit`, and instantiate it as `N1 vdd vss inp inn outp outn en test cap0 cap1 cap2 cap3 cmp NAME` with a `.model NAME maulband` card. The model bench writes the card's parameters for its corner into `model_params.txt` in its run folder, and `model/card.tcl` turns that file into the card.

## 12 Tools

The project needs `signoff` on the path. It is the sign-off command of the project: it runs the benches at the locked corners, checks the layout, compares the project with its locked limits and judges every row, and the project writes none of its checks. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and is not a sign-off.

It also needs ngspice 45 with d_cosim and `vlnggen`, OpenVAF, Verilator, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME`, Tcl 8.6, KLayout's Python module in `$PYTHON_EXE`, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. `make plots` and `make sweep` also need gnuplot (Debian's gnuplot-nox), which CI does not run.

## 13 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, `maulband.sp` is the top level |
| layout/ | the layout script of ssf_n and the finger merger of its extraction |
| model/ | the Verilog-A model and its parameter cards |
| benches/ | ngspice testbenches, the chain, model, linearity and operating-point benches (`chain.tcl`, `model.tcl`, `linearity.tcl`, `headroom.tcl`), the model sweep (`sweep.tcl`), the measurement and fitting procs (`measure.tcl`, `fit.tcl`, `post.tcl`, `detector_post.tcl`, `startup_post.tcl`), the blocks and chain bench that the main and crossing configurations share (`chain.toml`) and the crossing configurations of `make crossings` |
| rtl/, tb/ | trim logic, its d_cosim wrapper, its two testbenches and their shared set-up |
| flow/ | OpenROAD configuration, constraints and run script of the trim logic, and the gate netlist for the pd bench (`synth_gates.tcl`, `gates_spice.tcl`) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, crossings, model sweep, failure notes, the layout picture and the datasheet figures with their generator (`plots.tcl`, one gnuplot script a figure) |
| tests/ | unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
