* =============================================================================
* ssf_n.sp    first biquad, class-AB NMOS-input super source follower
* =============================================================================

* -----------------------------------------------------------------------------
* Switched capacitor arrays
* -----------------------------------------------------------------------------
* Fixed units and 1, 2, 4, 8 switched units, all of one size in an array. The
* switches sit on the bot side, which is the lower-voltage node in each use.
* The fixed counts differ per array, because the fixed capacitance around
* each array (device and cross-coupling capacitors) must scale with the code
* as the units do.

* C1, 15 fixed units; node X stands in for most of the sixteenth
.subckt ssf_n_array_c1 top bot s0 s1 s2 s3 vss wu=8u wsw=1u
XCF1  top bot cap_cmim w={wu} l={wu}   ; unit, square, size set by the instance
XCF2  top bot cap_cmim w={wu} l={wu}
XCF3  top bot cap_cmim w={wu} l={wu}
XCF4  top bot cap_cmim w={wu} l={wu}
XCF5  top bot cap_cmim w={wu} l={wu}
XCF6  top bot cap_cmim w={wu} l={wu}
XCF7  top bot cap_cmim w={wu} l={wu}
XCF8  top bot cap_cmim w={wu} l={wu}
XCF9  top bot cap_cmim w={wu} l={wu}
XCF10 top bot cap_cmim w={wu} l={wu}
XCF11 top bot cap_cmim w={wu} l={wu}
XCF12 top bot cap_cmim w={wu} l={wu}
XCF13 top bot cap_cmim w={wu} l={wu}
XCF14 top bot cap_cmim w={wu} l={wu}
XCF15 top bot cap_cmim w={wu} l={wu}

* bit 0
XC0A  top b0 cap_cmim w={wu} l={wu}
XS0   b0 s0 bot vss sg13_lv_nmos w={wsw} l=0.13u       ; switch width scales with its units

* bit 1
XC1A  top b1 cap_cmim w={wu} l={wu}
XC1B  top b1 cap_cmim w={wu} l={wu}
XS1   b1 s1 bot vss sg13_lv_nmos w={2*wsw} l=0.13u

* bit 2
XC2A  top b2 cap_cmim w={wu} l={wu}
XC2B  top b2 cap_cmim w={wu} l={wu}
XC2C  top b2 cap_cmim w={wu} l={wu}
XC2D  top b2 cap_cmim w={wu} l={wu}
XS2   b2 s2 bot vss sg13_lv_nmos w={4*wsw} l=0.13u ng=2

* bit 3
XC3A  top b3 cap_cmim w={wu} l={wu}
XC3B  top b3 cap_cmim w={wu} l={wu}
XC3C  top b3 cap_cmim w={wu} l={wu}
XC3D  top b3 cap_cmim w={wu} l={wu}
XC3E  top b3 cap_cmim w={wu} l={wu}
XC3F  top b3 cap_cmim w={wu} l={wu}
XC3G  top b3 cap_cmim w={wu} l={wu}
XC3H  top b3 cap_cmim w={wu} l={wu}
XS3   b3 s3 bot vss sg13_lv_nmos w={8*wsw} l=0.13u ng=4

.ends ssf_n_array_c1

* C2, no fixed units; the output node's own capacitance stands in for them,
* so that C2 with it scales with the code as C1 does and Q holds over the codes
.subckt ssf_n_array_c2 top bot s0 s1 s2 s3 vss wu=8u wsw=1u

* bit 0
XC0A  top b0 cap_cmim w={wu} l={wu}
XS0   b0 s0 bot vss sg13_lv_nmos w={wsw} l=0.13u       ; switch width scales with its units

* bit 1
XC1A  top b1 cap_cmim w={wu} l={wu}
XC1B  top b1 cap_cmim w={wu} l={wu}
XS1   b1 s1 bot vss sg13_lv_nmos w={2*wsw} l=0.13u

* bit 2
XC2A  top b2 cap_cmim w={wu} l={wu}
XC2B  top b2 cap_cmim w={wu} l={wu}
XC2C  top b2 cap_cmim w={wu} l={wu}
XC2D  top b2 cap_cmim w={wu} l={wu}
XS2   b2 s2 bot vss sg13_lv_nmos w={4*wsw} l=0.13u ng=2

* bit 3
XC3A  top b3 cap_cmim w={wu} l={wu}
XC3B  top b3 cap_cmim w={wu} l={wu}
XC3C  top b3 cap_cmim w={wu} l={wu}
XC3D  top b3 cap_cmim w={wu} l={wu}
XC3E  top b3 cap_cmim w={wu} l={wu}
XC3F  top b3 cap_cmim w={wu} l={wu}
XC3G  top b3 cap_cmim w={wu} l={wu}
XC3H  top b3 cap_cmim w={wu} l={wu}
XS3   b3 s3 bot vss sg13_lv_nmos w={8*wsw} l=0.13u ng=4

.ends ssf_n_array_c2

* CZ, 28 fixed units; the cross-coupling capacitors of M3 and M4 take about
* twelve units away
.subckt ssf_n_array_cz top bot s0 s1 s2 s3 vss wu=8u wsw=1u
XCF1  top bot cap_cmim w={wu} l={wu}   ; unit, square, size set by the instance
XCF2  top bot cap_cmim w={wu} l={wu}
XCF3  top bot cap_cmim w={wu} l={wu}
XCF4  top bot cap_cmim w={wu} l={wu}
XCF5  top bot cap_cmim w={wu} l={wu}
XCF6  top bot cap_cmim w={wu} l={wu}
XCF7  top bot cap_cmim w={wu} l={wu}
XCF8  top bot cap_cmim w={wu} l={wu}
XCF9  top bot cap_cmim w={wu} l={wu}
XCF10 top bot cap_cmim w={wu} l={wu}
XCF11 top bot cap_cmim w={wu} l={wu}
XCF12 top bot cap_cmim w={wu} l={wu}
XCF13 top bot cap_cmim w={wu} l={wu}
XCF14 top bot cap_cmim w={wu} l={wu}
XCF15 top bot cap_cmim w={wu} l={wu}
XCF16 top bot cap_cmim w={wu} l={wu}
XCF17 top bot cap_cmim w={wu} l={wu}
XCF18 top bot cap_cmim w={wu} l={wu}
XCF19 top bot cap_cmim w={wu} l={wu}
XCF20 top bot cap_cmim w={wu} l={wu}
XCF21 top bot cap_cmim w={wu} l={wu}
XCF22 top bot cap_cmim w={wu} l={wu}
XCF23 top bot cap_cmim w={wu} l={wu}
XCF24 top bot cap_cmim w={wu} l={wu}
XCF25 top bot cap_cmim w={wu} l={wu}
XCF26 top bot cap_cmim w={wu} l={wu}
XCF27 top bot cap_cmim w={wu} l={wu}
XCF28 top bot cap_cmim w={wu} l={wu}

* bit 0
XC0A  top b0 cap_cmim w={wu} l={wu}
XS0   b0 s0 bot vss sg13_lv_nmos w={wsw} l=0.13u       ; switch width scales with its units

* bit 1
XC1A  top b1 cap_cmim w={wu} l={wu}
XC1B  top b1 cap_cmim w={wu} l={wu}
XS1   b1 s1 bot vss sg13_lv_nmos w={2*wsw} l=0.13u

* bit 2
XC2A  top b2 cap_cmim w={wu} l={wu}
XC2B  top b2 cap_cmim w={wu} l={wu}
XC2C  top b2 cap_cmim w={wu} l={wu}
XC2D  top b2 cap_cmim w={wu} l={wu}
XS2   b2 s2 bot vss sg13_lv_nmos w={4*wsw} l=0.13u ng=2

* bit 3
XC3A  top b3 cap_cmim w={wu} l={wu}
XC3B  top b3 cap_cmim w={wu} l={wu}
XC3C  top b3 cap_cmim w={wu} l={wu}
XC3D  top b3 cap_cmim w={wu} l={wu}
XC3E  top b3 cap_cmim w={wu} l={wu}
XC3F  top b3 cap_cmim w={wu} l={wu}
XC3G  top b3 cap_cmim w={wu} l={wu}
XC3H  top b3 cap_cmim w={wu} l={wu}
XS3   b3 s3 bot vss sg13_lv_nmos w={8*wsw} l=0.13u ng=4

.ends ssf_n_array_cz

* -----------------------------------------------------------------------------
* Biquad
* -----------------------------------------------------------------------------
.subckt ssf_n inp inn outp outn s0 s1 s2 s3 vbn vbp enb vdd vss

* followers M1 behind a gate level shift
XM1P   xp             gate1p         outp           vss            sg13_lv_nmos w=24u l=0.5u ng=24  ; gm1 2.5 mS at 261 uA, gm/Id 9.4, 1 um fingers
XM1N   xn             gate1n         outn           vss            sg13_lv_nmos w=24u l=0.5u ng=24  ; matched to XM1P
XCSP   inp            gate1p         cap_cmim w=31.58u l=31.58u                                     ; 1.5 pF, 0.91 of vin - vo reaches the gate with XCBP and Cgs
XCSN   inn            gate1n         cap_cmim w=31.58u l=31.58u                                     ; matched to XCSP
XCBP   gate1p         outp           cap_cmim w=5.72u l=5.72u                                       ; 50 fF, divider with XCSP, the share it takes moves to M3
XCBN   gate1n         outn           cap_cmim w=5.72u l=5.72u                                       ; matched to XCBP
XRSAP  inp            tap1p          vss            rppd w=0.5u l=8.07u b=0                         ; 4.2 kohm, 4.9 uA from XM5P lifts the gate 21 mV (tt)
XRSAN  inn            tap1n          vss            rppd w=0.5u l=8.07u b=0                         ; matched to XRSAP
XRSBP  tap1p          gate1p         vss            rppd w=0.5u l=0.9u b=0                          ; 0.47 kohm, 4.7 kohm in all, so that the gate settles within 10 ns of a step
XRSBN  tap1n          gate1n         vss            rppd w=0.5u l=0.9u b=0                          ; matched to XRSBP
XM5P   tap1p          vbp            vdd            vdd            sg13_lv_pmos w=8u l=0.5u ng=1    ; 4.9 uA, two units, its drain 0.38 V below vdd
XM5N   tap1n          vbp            vdd            vdd            sg13_lv_pmos w=8u l=0.5u ng=1    ; matched to XM5P

* node X sources M3, driven from the own input and the opposite output
XM3P   xp             gate3p         vdd2           vdd            sg13_lv_pmos w=195u l=0.13u ng=26; gm3 5.1 mS at 261 uA, 26 fingers of 7.5 um as the replica XM6
XM3N   xn             gate3n         vdd2           vdd            sg13_lv_pmos w=195u l=0.13u ng=26; matched to XM3P
XCAP   inp            gate3p         cap_cmim w=13.11u l=13.11u                                     ; 260 fF, with XCCP gives the gate 0.34 of vin - vo
XCAN   inn            gate3n         cap_cmim w=13.11u l=13.11u                                     ; matched to XCAP
XCCP   outn           gate3p         cap_cmim w=13.11u l=13.11u                                     ; matched to XCAP
XCCN   outp           gate3n         cap_cmim w=13.11u l=13.11u                                     ; matched to XCAP
XR3P   bias3          gate3p         vss            rppd w=0.5u l=26.9u b=0                         ; 14 kohm, half of 28 gives 20 ns less wake at ss_cold
XR3N   bias3          gate3n         vss            rppd w=0.5u l=26.9u b=0                         ; matched to XR3P

* M3 gate bias
XM6    bias3          bias3          vdd2           vdd            sg13_lv_pmos w=7.5u l=0.13u      ; one M3 finger at 10.1 uA
XM7    bias3          in_cm          cascode_source vss            sg13_lv_nmos w=2u l=0.5u ng=2    ; cascode on the pin common mode, holds XM8 at 0.35 V off the supply, 106 mV of margin at ss_cold
XM8    cascode_source vbn            vss            vss            sg13_lv_nmos w=4u l=0.5u ng=4    ; 4 units, 10.1 uA
XCD3   bias3          vdd2           cap_cmim w=8.11u l=8.11u                                       ; 100 fF, to vdd2 where the sources of M3 sit

* shunt M2 behind the power-down header
XM2P   outp           xp             vdd2           vdd            sg13_lv_pmos w=300u l=0.3u ng=30 ; gm2 4.9 mS at 281 uA, low density holds X at 0.74 V (0.56 V at ss_cold)
XM2N   outn           xn             vdd2           vdd            sg13_lv_pmos w=300u l=0.3u ng=30 ; matched to XM2P
XMH    vdd2           enb            vdd            vdd            sg13_lv_pmos w=80u l=0.13u ng=8  ; header, 28 mV drop at 1.09 mA and 23 mV at ss_cold, common to both sides

* output sinks M4, driven from the opposite input and the own output
XM4P   outp           gate4p         vss            vss            sg13_lv_nmos w=222u l=0.5u ng=222; 222 units of 2.5 uA for I1 + I2, 542 uA
XM4N   outn           gate4n         vss            vss            sg13_lv_nmos w=222u l=0.5u ng=222; matched to XM4P
XC4AP  inn            gate4p         cap_cmim w=10.87u l=10.87u                                     ; 179 fF, with XC4BP gives the gate 0.18 of vo - vin, cancels the push of M3
XC4AN  inp            gate4n         cap_cmim w=10.87u l=10.87u                                     ; matched to XC4AP
XC4BP  outp           gate4p         cap_cmim w=10.87u l=10.87u                                     ; matched to XC4AP
XC4BN  outn           gate4n         cap_cmim w=10.87u l=10.87u                                     ; matched to XC4AP
XR4P   vbn            gate4p         vss            rppd w=0.5u l=15.4u b=0                         ; 8 kohm, settles the sink gates within the wake
XR4N   vbn            gate4n         vss            rppd w=0.5u l=15.4u b=0                         ; matched to XR4P

* cascode gate of the M3 bias
XRIP   inp            in_cm          vss            rppd w=0.5u l=192.3u b=0                        ; 100 kohm, common mode of the pins for XM7
XRIN   inn            in_cm          vss            rppd w=0.5u l=192.3u b=0                        ; matched to XRIP
XCIC   in_cm          vss            cap_cmim w=18.20u l=18.20u                                     ; 500 fF, keeps the signal off the cascode gate

* C1 from X to the output
XC1P   xp    outp  s0 s1 s2 s3 vss ssf_n_array_c1 wu=11.38u wsw=11u                                 ; 196 fF units, 2.9 pF at code 0, sets f0 and Q with C2; wide switches keep Q flat over the codes
XC1N   xn    outn  s0 s1 s2 s3 vss ssf_n_array_c1 wu=11.38u wsw=11u                                 ; matched to the P side

* C2 from the output to ground
XC2P   outp  vss   s0 s1 s2 s3 vss ssf_n_array_c2 wu=6.50u wsw=2u                                   ; 65 fF units, with the output node sets f0 and Q
XC2N   outn  vss   s0 s1 s2 s3 vss ssf_n_array_c2 wu=6.50u wsw=2u                                   ; matched to the P side

* CZ from input to output
XCZP   inp   outp  s0 s1 s2 s3 vss ssf_n_array_cz wu=1.88u wsw=1u                                   ; 5.6 fF units, with the cross-coupling capacitors sets the zero
XCZN   inn   outn  s0 s1 s2 s3 vss ssf_n_array_cz wu=1.88u wsw=1u                                   ; matched to the P side

.ends ssf_n
