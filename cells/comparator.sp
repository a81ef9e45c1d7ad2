* ====================================================================
* comparator.sp   continuous-time detector comparator
* ====================================================================
.subckt comparator inp inn cmp vbn vbp test vdd vss

* --------------------------------------------------------------------
* Test gating
* --------------------------------------------------------------------
XMIP testb test vdd vdd sg13_lv_pmos w=1u l=0.13u       ; logic inverter
XMIN testb test vss vss sg13_lv_nmos w=0.5u l=0.13u     ; logic inverter
XMGP nb test vbn vss sg13_lv_nmos w=1u l=0.13u          ; passes a gate line only
XMGN nb testb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; holds the sinks off
XMH  hdr testb vdd vdd sg13_lv_pmos w=4u l=0.3u         ; header of the preamplifier loads, long for leakage

* --------------------------------------------------------------------
* Preamplifier
* --------------------------------------------------------------------
* The valley detectors sit one Vsg above vcm, so the pair is NMOS. Its
* resistor loads keep the large gates off a high-impedance node, so that
* the comparator stays fast at small overdrive.
XMT1 tail1 nb vss vss sg13_lv_nmos w=8u l=0.5u ng=8     ; 8 units, 20 uA
XM1  p1 inp tail1 vss sg13_lv_nmos w=80u l=2u ng=8      ; 160 um2 for 0.3 mV of Vt sigma
XM2  p2 inn tail1 vss sg13_lv_nmos w=80u l=2u ng=8      ; matched to XM1
XRL1 hdr p1 vss rppd w=1u l=190u b=0                    ; 49 k, 0.5 V drop, gain about 9
XRL2 hdr p2 vss rppd w=1u l=190u b=0                    ; 49 k

* --------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------
* cmp is high when inn (the filter side) lies above inp, which is a
* filter tone smaller than the reference.
XMT2 tail2 nb vss vss sg13_lv_nmos w=4u l=0.5u ng=4     ; 4 units, 10 uA
XM3  d1 p2 tail2 vss sg13_lv_nmos w=8u l=0.5u ng=2      ; offset divided by the preamplifier gain
XM4  o1 p1 tail2 vss sg13_lv_nmos w=8u l=0.5u ng=2      ; matched to XM3
XM5  d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u             ; mirror load, small for speed
XM6  o1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u             ; matched to XM5
XMPU o1 test vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; keeps the third stage off

* --------------------------------------------------------------------
* Third stage
* --------------------------------------------------------------------
XM7  o2 o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2        ; twice XM6 for zero systematic offset
XM8  o2 nb vss vss sg13_lv_nmos w=4u l=0.5u ng=4        ; 4 units, 10 uA
XMPD o2 testb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; cmp low when off
XMPK o2 test vss vss sg13_lv_nmos w=0.5u l=40u          ; 2 uA, cmp low while test is high and the bias still off, gate on test so that its 20 um2 draw no tunnelling current in power-down
Cwo2 o2 vss 5f                                          ; wire estimate

* --------------------------------------------------------------------
* Output buffer
* --------------------------------------------------------------------
XMB1P o3 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; inverter
XMB1N o3 o2 vss vss sg13_lv_nmos w=1u l=0.13u           ; inverter
XMB2P cmp o3 vdd vdd sg13_lv_pmos w=4u l=0.3u           ; drives the logic input, long for leakage
XMB2N cmp o3 vss vss sg13_lv_nmos w=2u l=0.13u          ; drives the logic input

.ends comparator
