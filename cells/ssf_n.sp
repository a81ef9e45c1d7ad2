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

* C1, 15 fixed units; node X stands in for the sixteenth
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

* C2, 2 fixed units; the output node's own capacitance stands in for the rest
.subckt ssf_n_array_c2 top bot s0 s1 s2 s3 vss wu=8u wsw=1u
XCF1  top bot cap_cmim w={wu} l={wu}   ; unit, square, size set by the instance
XCF2  top bot cap_cmim w={wu} l={wu}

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

* CZ, 28 fixed units; the cross-coupling capacitors of M3 and M4 take
* about twelve units away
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
XM1P   xp             gate1p         outp           vss            sg13_lv_nmos w=16u l=0.5u ng=16  ; gm1 2.1 mS at 259 uA, 1 um fingers as the replica XM12
XM1N   xn             gate1n         outn           vss            sg13_lv_nmos w=16u l=0.5u ng=16  ; matched to XM1P
XCSP   inp            gate1p         cap_cmim w=17.98u l=17.98u                                     ; 488 fF, 0.80 of vin - vo reaches the gate with XCBP and Cgs
XCSN   inn            gate1n         cap_cmim w=17.98u l=17.98u                                     ; matched to XCSP
XCBP   gate1p         outp           cap_cmim w=5.72u l=5.72u                                       ; 50 fF, divider with XCSP, its share of the drive moves to M3
XCBN   gate1n         outn           cap_cmim w=5.72u l=5.72u                                       ; matched to XCBP
XRSAP  inp            tap1p          vss            rppd w=0.5u l=32.7u b=0                         ; 17 kohm, 2.5 uA from XM5P lifts the gate 42 mV
XRSAN  inn            tap1n          vss            rppd w=0.5u l=32.7u b=0                         ; matched to XRSAP
XRSBP  tap1p          gate1p         vss            rppd w=0.5u l=103.8u b=0                        ; 54 kohm, 42 ns with the gate capacitance, as the M3 drive
XRSBN  tap1n          gate1n         vss            rppd w=0.5u l=103.8u b=0                        ; matched to XRSBP
XM5P   tap1p          vbp            vdd            vdd            sg13_lv_pmos w=4u l=0.5u         ; 1 unit, its drain swings with the input and stays 0.15 V clear
XM5N   tap1n          vbp            vdd            vdd            sg13_lv_pmos w=4u l=0.5u         ; matched to XM5P

* node X sources M3, driven from the own input and the opposite output
XM3P   xp             gate3p         vdd2           vdd            sg13_lv_pmos w=65u l=0.13u ng=26 ; gm3 3.6 mS at 259 uA, 26 fingers of 2.5 um as the replica XM6
XM3N   xn             gate3n         vdd2           vdd            sg13_lv_pmos w=65u l=0.13u ng=26 ; matched to XM3P
XCAP   inp            gate3p         cap_cmim w=11.2u l=11.2u                                       ; 190 fF, with XCCP gives the gate 0.40 of vin - vo
XCAN   inn            gate3n         cap_cmim w=11.2u l=11.2u                                       ; matched to XCAP
XCCP   outn           gate3p         cap_cmim w=11.2u l=11.2u                                       ; matched to XCAP
XCCN   outp           gate3n         cap_cmim w=11.2u l=11.2u                                       ; matched to XCAP
XR3P   bias3          gate3p         vss            rppd w=0.5u l=173.1u b=0                        ; 90 kohm, 43 ns with the gate capacitance, as the level shift
XR3N   bias3          gate3n         vss            rppd w=0.5u l=173.1u b=0                        ; matched to XR3P

* M3 gate bias
XM6    bias3          bias3          vdd2           vdd            sg13_lv_pmos w=2.5u l=0.13u      ; one M3 finger at 10.5 uA, 26 times less than M3
XM7    bias3          cascode        cascode_source vss            sg13_lv_nmos w=4u l=0.5u ng=4    ; cascode, holds XM8 near vbn so the replica does not follow vdd
XM8    cascode_source vbn            vss            vss            sg13_lv_nmos w=4u l=0.5u ng=4    ; 4 units, 10.5 uA
XCD3   bias3          vdd2           cap_cmim w=14.09u l=14.09u                                     ; 300 fF, to vdd2 where the sources of M3 sit

* cascode gate
XM9    cascode        vbp            vdd            vdd            sg13_lv_pmos w=8u l=0.5u ng=2    ; 2 units, 5 uA through XRC
XRC    cascode        cascode_mid    vss            rppd w=0.5u l=182.7u b=0                        ; 95 kohm, cascode gate 0.47 V above the diode at tt, 0.35 V at ss_cold
XM10   cascode_mid    cascode_mid    vss            vss            sg13_lv_nmos w=2u l=0.5u ng=2    ; 2 units, diode at vbn
XCDC   cascode        vss            cap_cmim w=11.49u l=11.49u                                     ; 200 fF, to vss where the sources of XM7 sit

* shunt M2 behind the power-down header
XM2P   outp           xp             vdd2           vdd            sg13_lv_pmos w=300u l=0.3u ng=30 ; gm2 5.2 mS at 301 uA, low density holds X at 0.73 V
XM2N   outn           xn             vdd2           vdd            sg13_lv_pmos w=300u l=0.3u ng=30 ; matched to XM2P
XMH    vdd2           enb            vdd            vdd            sg13_lv_pmos w=80u l=0.13u ng=8  ; header, 29 mV drop at 1.13 mA and 24 mV at ss_cold, common to both sides

* output sinks M4, driven from the opposite input and the own output
XM4P   outp           gate4p         vss            vss            sg13_lv_nmos w=208u l=0.5u ng=208; 208 units of 2.5 uA for I1 + I2
XM4N   outn           gate4n         vss            vss            sg13_lv_nmos w=208u l=0.5u ng=208; matched to XM4P
XC4AP  inn            gate4p         cap_cmim w=9.41u l=9.41u                                       ; 134 fF, with XC4BP gives the gate 0.16 of vo - vin, cancels the push of M3
XC4AN  inp            gate4n         cap_cmim w=9.41u l=9.41u                                       ; matched to XC4AP
XC4BP  outp           gate4p         cap_cmim w=9.41u l=9.41u                                       ; matched to XC4AP
XC4BN  outn           gate4n         cap_cmim w=9.41u l=9.41u                                       ; matched to XC4AP
XR4P   bias4          gate4p         vss            rppd w=0.5u l=38.5u b=0                         ; 20 kohm, about 43 ns with the gate capacitance
XR4N   bias4          gate4n         vss            rppd w=0.5u l=38.5u b=0                         ; matched to XR4P

* M4 gate bias
XRIP   inp            in_cm          vss            rppd w=0.5u l=192.3u b=0                        ; 100 kohm, common mode of the pins for XM12
XRIN   inn            in_cm          vss            rppd w=0.5u l=192.3u b=0                        ; matched to XRIP
XCIC   in_cm          vss            cap_cmim w=18.2u l=18.2u                                       ; 500 fF, keeps the signal out of the replica
XM11   replica_drain  vbp            vdd            vdd            sg13_lv_pmos w=24u l=0.5u ng=6   ; 6 units, 15.7 uA
XM12   replica_drain  in_cm          replica_source vss            sg13_lv_nmos w=1u l=0.5u         ; one M1 finger at the density of M1, puts XM13 near the output level
XM13   replica_source bias4          vss            vss            sg13_lv_nmos w=6u l=0.5u ng=6    ; 6 units, the drain at 0.25 V as XM4 at 0.29 V
XM14   vdd2           replica_drain  bias4          vss            sg13_lv_nmos w=20u l=1u ng=2     ; follower behind the header, 0.24 V of headroom for XM12, wide for XM11 at ss_cold
XM15   bias4          vbn            vss            vss            sg13_lv_nmos w=2u l=0.5u ng=2    ; 2 units, 5 uA for XM14
XM16   bias4          enb            vss            vss            sg13_lv_nmos w=0.5u l=0.13u      ; minimum, holds a node
XCDR   replica_drain  vss            cap_cmim w=11.49u l=11.49u                                     ; 200 fF, dominant pole of the bias4 loop

* C1 from X to the output
XC1P   xp             outp           s0             s1             s2             s3             vss            ssf_n_array_c1 wu=9.96u wsw=11u; 150 fF units, 2.4 pF at code 0, sets f0 and Q with C2; wide switches keep Q flat over the codes
XC1N   xn             outn           s0             s1             s2             s3             vss            ssf_n_array_c1 wu=9.96u wsw=11u; matched to the P side

* C2 from the output to ground
XC2P   outp           vss            s0             s1             s2             s3             vss            ssf_n_array_c2 wu=6.54u wsw=2u; 65 fF units, with the output node sets f0 and Q
XC2N   outn           vss            s0             s1             s2             s3             vss            ssf_n_array_c2 wu=6.54u wsw=2u; matched to the P side

* CZ from input to output
XCZP   inp            outp           s0             s1             s2             s3             vss            ssf_n_array_cz wu=1.94u wsw=1u; 6 fF units, with the cross-coupling capacitors sets the zero
XCZN   inn            outn           s0             s1             s2             s3             vss            ssf_n_array_cz wu=1.94u wsw=1u; matched to the P side

.ends ssf_n
