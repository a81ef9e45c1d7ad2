* =============================================================================
* code_driver.sp    buffers from the trim code to the array switches
* =============================================================================

.subckt code_driver cap0 cap1 cap2 cap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 en vdd vss

* The first stage is a NAND with en, so every switch opens in power-down.
* An on switch gate draws tunnelling current, which grew with the held code.
* The second-stage PMOS is long because it sees the whole supply off. The
* third stage gives the complement for the PMOS switches of C1 in ssf_p, high
* in power-down, and its NMOS is long for the same reason.

* bit 0
XN0A  b0 cap0 n0  vss sg13_lv_nmos w=1u l=0.13u          ; NAND stack, light load on the logic
XN0E  n0 en   vss vss sg13_lv_nmos w=1u l=0.13u          ; NAND stack
XP0A  b0 cap0 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; NAND pull-up
XP0E  b0 en   vdd vdd sg13_lv_pmos w=1u l=0.13u          ; NAND pull-up
XN0B  s0 b0   vss vss sg13_lv_nmos w=2u l=0.13u          ; drives both biquads' switches and the complement stage
XP0B  s0 b0   vdd vdd sg13_lv_pmos w=6u l=0.3u           ; 2 nA off at ff_hot against 14 nA at l=0.13u
XN0C  sb0 s0  m0  vss sg13_lv_nmos w=1u l=0.3u           ; stacked pair, 2.4 nA off at ff_hot against 10 nA for one
XN0D  m0  s0  vss vss sg13_lv_nmos w=1u l=0.3u
XP0C  sb0 s0  vdd vdd sg13_lv_pmos w=2u l=0.13u          ; on in power-down, holds the PMOS switches off

* bit 1
XN1A  b1 cap1 n1  vss sg13_lv_nmos w=1u l=0.13u          ; as bit 0
XN1E  n1 en   vss vss sg13_lv_nmos w=1u l=0.13u
XP1A  b1 cap1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XP1E  b1 en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1B  s1 b1   vss vss sg13_lv_nmos w=2u l=0.13u
XP1B  s1 b1   vdd vdd sg13_lv_pmos w=6u l=0.3u
XN1C  sb1 s1  m1  vss sg13_lv_nmos w=1u l=0.3u
XN1D  m1  s1  vss vss sg13_lv_nmos w=1u l=0.3u
XP1C  sb1 s1  vdd vdd sg13_lv_pmos w=2u l=0.13u

* bit 2
XN2A  b2 cap2 n2  vss sg13_lv_nmos w=1u l=0.13u          ; as bit 0
XN2E  n2 en   vss vss sg13_lv_nmos w=1u l=0.13u
XP2A  b2 cap2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XP2E  b2 en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2B  s2 b2   vss vss sg13_lv_nmos w=2u l=0.13u
XP2B  s2 b2   vdd vdd sg13_lv_pmos w=6u l=0.3u
XN2C  sb2 s2  m2  vss sg13_lv_nmos w=1u l=0.3u
XN2D  m2  s2  vss vss sg13_lv_nmos w=1u l=0.3u
XP2C  sb2 s2  vdd vdd sg13_lv_pmos w=2u l=0.13u

* bit 3, eight times the switch width of bit 0
* At its real load in the chain, the slowest edge of s3 and sb3 is 1.4 ns at
* tt and 1.6 ns at ss_cold (switch_drive bench, schematic), so the bit-0 sizes
* serve here too.
XN3A  b3 cap3 n3  vss sg13_lv_nmos w=1u l=0.13u          ; as bit 0
XN3E  n3 en   vss vss sg13_lv_nmos w=1u l=0.13u
XP3A  b3 cap3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XP3E  b3 en   vdd vdd sg13_lv_pmos w=1u l=0.13u
XN3B  s3 b3   vss vss sg13_lv_nmos w=2u l=0.13u
XP3B  s3 b3   vdd vdd sg13_lv_pmos w=6u l=0.3u
XN3C  sb3 s3  m3  vss sg13_lv_nmos w=1u l=0.3u
XN3D  m3  s3  vss vss sg13_lv_nmos w=1u l=0.3u
XP3C  sb3 s3  vdd vdd sg13_lv_pmos w=2u l=0.13u

* switch gate lines, wire estimate
Cw0   s0 vss 20f
Cw1   s1 vss 20f
Cw2   s2 vss 20f
Cw3   s3 vss 20f
Cwb0  sb0 vss 20f
Cwb1  sb1 vss 20f
Cwb2  sb2 vss 20f
Cwb3  sb3 vss 20f
.ends code_driver
