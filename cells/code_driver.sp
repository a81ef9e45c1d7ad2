* =============================================================================
* code_driver.sp    buffers from the trim code to the array switches
* =============================================================================

.subckt code_driver cap0 cap1 cap2 cap3 s0 s1 s2 s3 vdd vss

* bit 0
XN0A  b0 cap0 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; first stage, light load on the logic
XP0A  b0 cap0 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS for equal edges
XN0B  s0 b0 vss vss sg13_lv_nmos w=2u l=0.13u            ; drives 12 switch gates, about 100 fF
XP0B  s0 b0 vdd vdd sg13_lv_pmos w=4u l=0.13u          ; twice the NMOS for equal edges

* bit 1
XN1A  b1 cap1 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; as bit 0
XP1A  b1 cap1 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS for equal edges
XN1B  s1 b1 vss vss sg13_lv_nmos w=2u l=0.13u          ; as bit 0
XP1B  s1 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u          ; twice the NMOS for equal edges

* bit 2
XN2A  b2 cap2 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; as bit 0
XP2A  b2 cap2 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS for equal edges
XN2B  s2 b2 vss vss sg13_lv_nmos w=2u l=0.13u          ; as bit 0
XP2B  s2 b2 vdd vdd sg13_lv_pmos w=4u l=0.13u          ; twice the NMOS for equal edges

* bit 3
XN3A  b3 cap3 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; as bit 0
XP3A  b3 cap3 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS for equal edges
XN3B  s3 b3 vss vss sg13_lv_nmos w=2u l=0.13u          ; as bit 0
XP3B  s3 b3 vdd vdd sg13_lv_pmos w=4u l=0.13u          ; twice the NMOS for equal edges

* switch gate lines, wire estimate
Cw0   s0 vss 20f
Cw1   s1 vss 20f
Cw2   s2 vss 20f
Cw3   s3 vss 20f
.ends code_driver
