# maulband

maulband is a differential fourth-order elliptic low-pass filter for the transmit baseband of a duty-cycled wideband radio on IHP SG13G2. It holds a 250 MHz cut-off after a production trim, with transmission zeros near 0.8 and 1 GHz that clear the DAC images, and it powers down between bursts. Two super-source-follower (SSF) biquads are cascaded: `ssf_n` has NMOS followers and shifts the level down by one Vgs, `ssf_p` has PMOS followers and shifts it back. A source-follower buffer drives the mixer, a constant-gm bias on one rppd resistor sets every current, and in test mode a detector and the trim logic search a 4-bit capacitor code for the cut-off.

This README is the datasheet of the IP. The first biquad `ssf_n` is drawn and every figure with it comes from its extracted layout; every other block is simulated from its schematic with estimated wire loads. Each figure names its run.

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
| outp, outn | out | to the mixer, about 0.34 V common mode |
| en | in | 1 active, 0 powers down every analog bias |
| test | in | 1 switches in the attenuator and divider and powers the detector |
| clk | in | trim clock, 20 MHz |
| rst_n | in | logic reset, active low, loads code 6 |
| start | in | a rising edge starts a search, high for at least two rising edges of clk |
| code_in[3:0], load | in | stored trim code, captured on a rising edge of clk while load is high; load must be held for at least two rising edges, so clk must run while loading |
| code[3:0] | out | code register, drives the arrays at all times |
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

## 4 Trim

In test mode the tester drives 0.3 Vppd at 250 MHz. A switched rppd shunt attenuates it at the pins, a divider taps the reference, and two AC-coupled rectifiers (three gain stages and a valley follower each) feed a comparator whose output `cmp` is high when the filter output lies below the reference. The logic binary-searches the smallest code whose output falls below the reference, at most five trials of 400 ns. The divider places the trip 2% of cut-off above the -3 dB point, half a code step near 250 MHz, so that the search errs by at most half a step either way. The tester should wait 1 us after `test` rises before the start edge, because the detector's tail gates settle onto the bias line. The stored code is loaded later through `code_in` and `load`.

The code scales each capacitor array as fixed units plus 1, 2, 4 and 8 switched units. At tt (run below) the cut-off runs from 331.4 MHz at code 0 to 181.4 MHz at code 15, a step of 5.5% at code 0 and 3.0% at code 15. The trim budget below is built from measured terms, each named with its run; the terms add with their signs, because the trimmed_cutoff rows are single runs.

| Term | Figure | Run |
|---|---|---|
| Code step, centred | -3.0 to +2.0% at code 2 (ss), -1.5 to +2.0% at code 10 (ff) | step law at tt; the centre from the divider |
| Detector, mean | -0.11% | `detector_trip`, 30 samples, tt, schematic with ssf_n extracted |
| Detector, three sigma | 0.97% | same run |
| Compression of the trim tone | -0.13 to -0.19 dB, about +0.6 to +0.9% | `chain`, trim_gain_error_db, three corners |
| Drift at the held code | -1.56% (ss_cold), -1.20% (ff_hot), -2.91% worst crossing | `chain` at the corners; crossing runs |
| Found code and cut-off | tt: 6, 247.1 MHz; ss_cold: 2, 249.5 MHz; ff_hot: 10, 250.8 MHz | `chain`, three corners |

No search ended on a range flag at any corner or crossing, and every one kept at least one spare code at each end. At 27 C and 1.2 V the cut-off at one code spreads from 0.85 (ss with wcs passives) to 1.19 (ff with bcs passives) of typical.

## 5 Results

The table gives every row of the specification and the project's own rows, from one run of `signoff run signoff/maulband.toml` (ssf_n extracted with its fingers merged, every other block as its schematic with estimated wire loads) and one of `signoff run signoff/ssf_n.toml` (extracted). The maulband run ended in SIGNOFF OPEN, with every failure on the pending list, and the ssf_n run in SIGNOFF PASS. "Missed" rows are on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, image rejection after trim | >= 20 dB | 57.7 dB | | | met |
| function, image rejection after trim | >= 20 dB | 57.7 dB | 56.4 dB | 58.3 dB | met |
| ripple to 0.8 of the trimmed cut-off | <= 1 dB | 0.19 dB | 0.19 dB | 0.31 dB | met |
| rejection, 750 MHz to 2 GHz | >= 20 dB | 50.5 dB | 49.6 dB | 51.8 dB | met |
| hd3, 0.3 Vppd out, 25 MHz | <= -40 dBc | -72.0 dBc | -59.1 dBc | -76.0 dBc | met |
| offset, sigma of 30 mismatch samples | <= 4 mV | 2.32 mV | | | met |
| cm_shift, ssf_p output less input CM | +-100 mV | 19.4 mV | 51.0 mV | -14.8 mV | met |
| trimmed_cutoff, trim at 27 C and 1.2 V | 225 to 275 MHz | 247.1 MHz | 249.5 MHz | 250.8 MHz | met |
| trim_span, ssf_n alone (extracted) | >= 1.70 | 1.810 | 1.812 | 1.811 | met |
| wake, enable to 0.5 dB at 25 MHz | <= 150 ns | 36.9 ns | 66.3 ns | 20.6 ns | met |
| wake_stretch | <= 50 ns | 36.9 ns | 66.3 ns | 20.6 ns | stretch, missed at ss_cold |
| pd_current, analog and logic | <= 2 uA | | | 3.02 uA | missed, 1.38 uA of it the logic |
| active_power | <= 6 mW | 4.61 mW | | | met |
| stability, 20 mV step at code 0 | <= 50 ns | 7.6 ns | 9.2 ns | 5.4 ns | met |
| startup, latest of edge, pulses and ramp | <= 100 ns | 40.0 ns | 48.6 ns | 37.1 ns | met |
| model_cutoff | <= 3 % | | | | missed, the model is not built |
| noise_stretch, 1 to 250 MHz | <= 250 uVrms | 115.7 uVrms | 103.6 uVrms | 115.6 uVrms | stretch, met |
| logic_bench failures, logic_reset unknown outputs | 0 | 0, 0 | | | met |
| flow_routed violations | 0 | 0 | | | met |
| flow_setup_slow / fast | >= 0 ns | 28.78 / 29.35 ns | | | met |
| flow_hold_slow / fast | >= 0 ns | 0.391 / 0.134 ns | | | met |
| flow_derate | >= 5 % | 5 % | | | met |
| drift (project) | +-3 % | 0 % | -1.56 % | -1.20 % | met |
| detector_trip_mean (project) | +-1 % | -0.11 % | | | met |
| detector_trip_3sigma (project) | <= 2 % | 0.97 % | | | met |
| detector_common_mode (project) | +-0.1 dB | 0.000 dB | 0.000 dB | 0.000 dB | met |
| trim_compression (project) | +-0.2 dB | -0.16 dB | -0.19 dB | -0.13 dB | met |
| fullscale_compression, 200 MHz (project) | <= 1 dB | 4.65 dB | 10.9 dB | 1.88 dB | missed |
| pd_held_code, code held in power-down (project) | 6 | | | 6 | met |

The chain bench also prints the ripple at both ends of the code range. It is 0.35 dB at code 0 and 0.35 dB at code 15 at tt, 0.20 and 0.45 dB at ss_cold, and 0.61 and 0.21 dB at ff_hot (`signoff sim` of `chain` at each corner, same design).

## 6 Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the ranges allow (ff at 85 C and 1.08 V, ss with bcs passives at -40 C and 1.08 V, ff with wcs passives at 85 C and 1.32 V, tt with each passive corner) by `make crossings`. Every locked row is met at every crossing. The worst figures are a drift of -2.91% (ss with bcs passives), HD3 of -49.8 dBc (ff at 85 C and 1.08 V) and a ripple of 0.76 dB at the trimmed code (ff with wcs passives). The wake stretch row is missed at ss_cold and ss with bcs passives. The record is in `doc/crossings.rst`.

## 7 Layout of the first biquad

`ssf_n` is drawn by one KLayout Python script (`layout/ssf_n.py`) from the kit's parametric cells, because KLayout has no Tcl binding. The followers and shunts of the two sides are interdigitated with dummies, the current sources are matched between the sides, and each of the three capacitor arrays places the P and N units in a common-centroid pattern inside a ring of dummy units. The cell is 168.1 um by 415.6 um (69,866 um2 with its rings), with 18,056 um2 of MIM, and the extraction adds 2,499 fF of wiring. It is clean in the kit's DRC and matches in LVS (`signoff run signoff/ssf_n.toml`). The picture below is drawn from a fresh GDS by `make layout-picture`.

![Layout of ssf_n](doc/ssf_n_layout.png)

## 8 Rows still missed

The pending list `signoff/pending` holds every open row and every part not built yet, each with its reason, and CI prints it. In short: the full-scale 200 MHz compression (three recorded attempts, none within 6 mW), the Verilog-A model with its row and its planted fault, the power-down current at ff_hot (3.02 uA once the logic's 1.38 uA is joined, see `doc/notes/pd_logic_leakage.rst`), the wake stretch row at ss_cold, and the step bench at ss_cold, whose operating point is still found through ngspice's transient fallback.

## 9 Use

The main job builds the layout and its extraction, runs the typical chain (production trim, tone and image, AC and HD3) and prints its table:

    make

The tests that CI runs (unit tests of the measurement code, the d_cosim build, the gate netlist of the logic, the layout and its extraction, and `signoff run` on every configuration in `signoff/`):

    make check

`.ci/run` installs what it uses and calls `make check`. Outside CI, `make crossings` runs the crossing corners, `make layout` writes `build/layout/ssf_n.gds`, `make logic-spice` writes the logic's gate netlist as SPICE for the power-down bench (`build/logic/maulband_trim.spice`), and `make layout-picture` draws the layout picture.

## 10 Tools

The project needs these tools on the path: `signoff` (the sign-off command of this workplace), ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, Tcl 8.6, KLayout's Python module in `$PYTHON_EXE`, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and is not a sign-off.

## 11 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, `maulband.sp` is the top level |
| layout/ | the layout script of ssf_n and the finger merger of its extraction |
| benches/ | ngspice testbenches, the chain bench (`chain.tcl`), the measurement procs (`measure.tcl`, `post.tcl`, `detector_post.tcl`, `startup_post.tcl`) and the crossing configurations |
| rtl/, tb/ | trim logic, its d_cosim wrapper and its two testbenches |
| flow/ | OpenROAD configuration, constraints and run script of the trim logic, its Yosys gate netlist (`synth_gates.tcl`) and the converter of that netlist to SPICE (`gates_spice.tcl`) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, crossings, failure notes and the layout picture |
| tests/ | unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
