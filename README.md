# maulband

maulband is a differential fourth-order elliptic low-pass filter for the transmit baseband of a duty-cycled wideband radio on IHP SG13G2. It holds a 250 MHz cut-off after a production trim, with transmission zeros near 0.8 and 1 GHz that clear the DAC images, and it powers down between bursts. Two super-source-follower (SSF) biquads are cascaded: `ssf_n` has NMOS followers and shifts the level down by one Vgs, `ssf_p` has PMOS followers and shifts it back. A source-follower buffer drives the mixer, a constant-gm bias on one rppd resistor sets every current, and in test mode a detector and the trim logic search a 4-bit capacitor code for the cut-off.

This README is the datasheet of the IP. Every figure below is from the schematic (no block is drawn yet) and names its run.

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

## 3 Results

The table below gives every row of the specification and the project's own rows from one run of `signoff run signoff/maulband.toml` on the schematic (all blocks as transistors, estimated wire loads), at the locked corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). The run ended in SIGNOFF OPEN. Figures marked "missed" are on the pending list.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical, image rejection after trim | >= 20 dB | 58.7 dB | | schematic | met |
| function, image rejection after trim | >= 20 dB | 58.7 dB | 57.0 dB (ff_hot) | schematic | met |
| ripple to 0.8 of the trimmed cut-off | <= 1 dB | 0.59 dB | 1.91 dB (ss_cold) | schematic | missed at ss_cold |
| rejection, 750 MHz to 2 GHz | >= 20 dB | 51.0 dB | 50.1 dB (ff_hot) | schematic | met |
| hd3, 0.3 Vppd out, 25 MHz | <= -40 dBc | -70.3 dBc | -56.8 dBc (ss_cold) | schematic | met |
| offset, sigma of 30 mismatch samples | <= 4 mV | 2.85 mV | | schematic | met |
| cm_shift, ssf_p output less input CM | +-100 mV | 18.6 mV | 56.3 mV (ss_cold) | schematic | met |
| trimmed_cutoff | 225 to 275 MHz | 258.9 MHz (code 8) | 271.2 MHz (ff_hot) | schematic | met on the schematic, but at the ends of the code range (code 0 with range_low at ss_cold, code 15 with range_high at ff_hot); the extracted first biquad is not built |
| wake, enable to 0.5 dB at 25 MHz | <= 150 ns | 34.5 ns | 70.1 ns (ss_cold) | schematic | met |
| wake_stretch | <= 50 ns | 34.5 ns | 70.1 ns (ss_cold) | schematic | stretch, missed at ss_cold |
| pd_current, ff_hot | <= 2 uA | | 1.48 uA (analog only) | schematic | met by the analog part; logic leakage not joined |
| active_power, tt | <= 6 mW | 4.57 mW | | schematic | met |
| stability, 20 mV step at code 0 | <= 50 ns | 7.9 ns | 11.3 ns (ss_cold) | schematic | met |
| startup, latest of edge, pulses and ramp | <= 100 ns | 42.6 ns | 42.6 ns (tt) | schematic | met |
| model_cutoff | <= 3 % | | | model | missed, the model is not built |
| noise_stretch, 1 to 250 MHz | <= 250 uVrms | 115.2 uVrms | 115.2 uVrms (tt) | schematic, .noise | stretch, met |
| logic_bench failures | 0 | 0 | | RTL | met |
| logic_reset unknown outputs | 0 | 0 | | RTL | met |
| flow_routed violations | 0 | 0 | | routed netlist | met |
| flow_setup_slow / fast | >= 0 ns | 28.78 / 29.35 ns | | routed netlist | met |
| flow_hold_slow / fast | >= 0 ns | 0.391 / 0.134 ns | | routed netlist | met |
| flow_derate | >= 5 % | 5 % | | routed netlist | met |
| detector_common_mode (project) | +-0.1 dB | 0.000 dB | 0.000 dB | schematic | met |
| trim_compression (project) | +-0.2 dB | -0.17 dB | -0.58 dB (ss_cold) | schematic | missed at ss_cold |
| fullscale_compression, 200 MHz (project) | <= 1 dB | 3.24 dB | 14.2 dB (ss_cold) | schematic | missed |

The chain bench also prints these figures at tt in the same run.

| Figure | tt |
|---|---|
| found code, done, range_low, range_high | 8, 1, 0, 0 |
| cut-off at code 0 and at code 15 | 363.6 MHz, 206.9 MHz |
| 250 MHz gain in the trim transient, test-mode AC gain, normal AC gain | -6.51 dB, -6.34 dB, -6.33 dB |

## 4 Rows still missed

The pending list `signoff/pending` holds every open row and every part not built yet, each with its reason, and CI prints it. In short: the code range used up at both corners, ripple and trim compression at ss_cold (the corners are not worked yet), the full-scale 200 MHz compression, the Verilog-A model and its row, the drawn and extracted first biquad, the four planted faults, the logic's leakage in the power-down bench, a trim at 27 C followed by the rows at the corner's conditions, a mismatch run of the detector, the crossing runs, and the operating point at ss_cold, which converges only through ngspice's transient fallback.

## 5 Use

The main job runs the typical chain (trim, tone and image, AC and HD3) and prints its table:

    make

The tests that CI runs (unit tests of the measurement code, the d_cosim build and `signoff run` on every configuration in `signoff/`):

    make check

`.ci/run` installs what it uses and calls `make check`.

## 6 Tools

The project needs these tools on the path: `signoff` (the sign-off command of this workplace), ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, Tcl 8.6, and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and is not a sign-off.

## 7 Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, `maulband.sp` is the top level |
| benches/ | ngspice testbenches, the chain bench (`chain.tcl`) and the measurement procs (`measure.tcl`, `post.tcl`) |
| rtl/, tb/ | trim logic, its d_cosim wrapper and its two testbenches |
| flow/ | OpenROAD configuration, constraints and run script of the trim logic |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and failure notes |
| tests/ | unit tests of the measurement code, with their inputs in `tests/cases/` |
