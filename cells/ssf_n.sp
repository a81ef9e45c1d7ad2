* =============================================================================
* ssf_n.sp    first biquad, NMOS-input super source follower
* =============================================================================

* -----------------------------------------------------------------------------
* Switched capacitor arrays
* -----------------------------------------------------------------------------
* Fixed units and 1, 2, 4, 8 switched units, all of one size in an array. The
* switches sit on the bot side, which is the lower-voltage node in each use.

* C1 and CZ, sixteen fixed units, C = C0 (1 + code/16)
.subckt ssf_n_array top bot s0 s1 s2 s3 vss wu=8u wsw=1u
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

.ends ssf_n_array

* C2, 10 fixed units. The output node's own capacitance (junctions, gates,
* wiring) stands in for the rest, so that C2 with it scales with the code as
* C1 does and Q holds from code 0 to 15.
.subckt ssf_n_array_c2 top bot s0 s1 s2 s3 vss wu=8u wsw=1u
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

* -----------------------------------------------------------------------------
* Biquad
* -----------------------------------------------------------------------------
.subckt ssf_n inp inn outp outn s0 s1 s2 s3 vbn vbp enb vdd vss

* followers M1
XM1P  xp inp outp vss sg13_lv_nmos w=30u l=0.3u ng=6      ; gm1 3 mS at 200 uA, Vgs sets the level shift
XM1N  xn inn outn vss sg13_lv_nmos w=30u l=0.3u ng=6      ; matched to XM1P

* node X sources M3
XM3P  xp vbp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80    ; 80 units of 2.5 uA for I1
XM3N  xn vbp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80    ; 80 units of 2.5 uA for I1

* shunt M2 behind the power-down header
XM2P  outp xp vdd2 vdd sg13_lv_pmos w=200u l=0.13u ng=20  ; gm2 6 mS at 600 uA, low density keeps X high
XM2N  outn xn vdd2 vdd sg13_lv_pmos w=200u l=0.13u ng=20  ; matched to XM2P
XMH   vdd2 enb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8    ; header, 15 mV drop at 1.2 mA and 24 mV at ss_cold, common to both sides

* output sinks M4
XM4P  outp vbn vss vss sg13_lv_nmos w=320u l=0.5u ng=320  ; 320 units of 2.5 uA for I1 + I2
XM4N  outn vbn vss vss sg13_lv_nmos w=320u l=0.5u ng=320  ; matched to XM4P

* C1 from X to the output
XC1P  xp outp s0 s1 s2 s3 vss ssf_n_array    wu=9.85u wsw=16u   ; 147 fF units, 2.36 pF at code 0, sets f0 and Q with C2; wide switches keep Q flat over the codes
XC1N  xn outn s0 s1 s2 s3 vss ssf_n_array    wu=9.85u wsw=16u   ; matched to the P side

* C2 from the output to ground
XC2P  outp vss s0 s1 s2 s3 vss ssf_n_array_c2 wu=8.8u wsw=2u    ; 118 fF units, 1.18 pF fixed, sets f0 and Q
XC2N  outn vss s0 s1 s2 s3 vss ssf_n_array_c2 wu=8.8u wsw=2u    ; matched to the P side

* CZ from input to output, in parallel with Cgs of M1
XCZP  inp outp s0 s1 s2 s3 vss ssf_n_array    wu=2.47u wsw=1u  ; 9.3 fF units, 0.15 pF at code 0, with Cgs of M1 sets the zero
XCZN  inn outn s0 s1 s2 s3 vss ssf_n_array    wu=2.47u wsw=1u  ; matched to the P side

.ends ssf_n
