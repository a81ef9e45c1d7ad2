* =============================================================================
* ssf_p.sp    second biquad, PMOS-input super source follower
* =============================================================================

* -----------------------------------------------------------------------------
* Switched capacitor arrays
* -----------------------------------------------------------------------------
* Fixed units and 1, 2, 4, 8 switched units, all of one size in an array. The
* switches sit on the bot side, which is the lower-voltage node in each use.

* C1 and CZ, sixteen fixed units, C = C0 (1 + code/16)
.subckt ssf_p_array top bot s0 s1 s2 s3 vss wu=8u wsw=1u cbp=3f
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

* bottom plates and wiring, wire estimate
CbpF  bot vss {16*cbp}
Cbp0  b0  vss {1*cbp}
Cbp1  b1  vss {2*cbp}
Cbp2  b2  vss {4*cbp}
Cbp3  b3  vss {8*cbp}
Cwt   top vss {7*cbp}
.ends ssf_p_array

* C2, 8 fixed units. The output node's own capacitance (junctions, gates,
* wiring) stands in for the rest, so that C2 with it scales with the code as
* C1 does and Q holds from code 0 to 15.
.subckt ssf_p_array_c2 top bot s0 s1 s2 s3 vss wu=8u wsw=1u cbp=3f
XCF1  top bot cap_cmim w={wu} l={wu}   ; unit, square, size set by the instance
XCF2  top bot cap_cmim w={wu} l={wu}
XCF3  top bot cap_cmim w={wu} l={wu}
XCF4  top bot cap_cmim w={wu} l={wu}
XCF5  top bot cap_cmim w={wu} l={wu}
XCF6  top bot cap_cmim w={wu} l={wu}
XCF7  top bot cap_cmim w={wu} l={wu}
XCF8  top bot cap_cmim w={wu} l={wu}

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

* bottom plates and wiring, wire estimate
CbpF  bot vss {8*cbp}
Cbp0  b0  vss {1*cbp}
Cbp1  b1  vss {2*cbp}
Cbp2  b2  vss {4*cbp}
Cbp3  b3  vss {8*cbp}
Cwt   top vss {6*cbp}
.ends ssf_p_array_c2

* -----------------------------------------------------------------------------
* Biquad
* -----------------------------------------------------------------------------
.subckt ssf_p inp inn outp outn s0 s1 s2 s3 vbn vbp vdd vss

* followers M1, each in its own well tied to the source
XM1P  dp inp outp outp sg13_lv_pmos w=90u l=0.13u ng=9    ; gm1 3 mS at 200 uA, Vsg matches the ssf_n shift
XM1N  dn inn outn outn sg13_lv_pmos w=90u l=0.13u ng=9    ; matched to XM1P

* follower cascodes, gate on vss
XM5P  xp vss dp dp sg13_lv_pmos w=90u l=0.13u ng=9        ; holds M1 drain near one Vsg, divides gds of M1
XM5N  xn vss dn dn sg13_lv_pmos w=90u l=0.13u ng=9        ; matched to XM5P

* node X sinks
XM3P  xp vbn sp vss sg13_lv_nmos w=176u l=0.5u ng=176    ; stacked pair, 80 units at half the gds
XM6P  sp vbn vss vss sg13_lv_nmos w=176u l=0.5u ng=176    ; lower half of the stack
XM3N  xn vbn sn vss sg13_lv_nmos w=176u l=0.5u ng=176    ; matched to XM3P
XM6N  sn vbn vss vss sg13_lv_nmos w=176u l=0.5u ng=176    ; matched to XM6P

* shunt M2 on vss
XM2P  outp xp vss vss sg13_lv_nmos w=40u l=0.3u ng=4      ; gm2 3.4 mS at 250 uA, low density keeps X low
XM2N  outn xn vss vss sg13_lv_nmos w=40u l=0.3u ng=4      ; matched to XM2P

* output sources
XM4P  outp vbp vdd vdd sg13_lv_pmos w=720u l=0.5u ng=180  ; 180 units of 2.5 uA for I1 + I2
XM4N  outn vbp vdd vdd sg13_lv_pmos w=720u l=0.5u ng=180  ; matched to XM4P

* C1 from the output to X
XC1P  outp xp s0 s1 s2 s3 vss ssf_p_array    wu=4.92u wsw=4.3u cbp=2f   ; 37 fF units, 0.59 pF at code 0, sets f0 and Q with C2; wide switches keep their resistance out of Q
XC1N  outn xn s0 s1 s2 s3 vss ssf_p_array    wu=4.92u wsw=4.3u cbp=2f   ; matched to the P side

* C2 from the output to ground
XC2P  outp vss s0 s1 s2 s3 vss ssf_p_array_c2 wu=12.2u wsw=4.7u cbp=4f  ; 227 fF units, 1.81 pF fixed, sets f0 and Q
XC2N  outn vss s0 s1 s2 s3 vss ssf_p_array_c2 wu=12.2u wsw=4.7u cbp=4f  ; matched to the P side

* CZ from the output to the input, in parallel with Cgs of M1
XCZP  outp inp s0 s1 s2 s3 vss ssf_p_array    wu=1.22u wsw=1.1u cbp=0.5f ; 2.3 fF units, 0.04 pF at code 0, with Cgs of M1 sets the zero
XCZN  outn inn s0 s1 s2 s3 vss ssf_p_array    wu=1.22u wsw=1.1u cbp=0.5f ; matched to the P side

* wiring, wire estimate
CwXP  xp   vss 20f
CwXN  xn   vss 20f
CwOP  outp vss 30f
CwON  outn vss 30f
.ends ssf_p
