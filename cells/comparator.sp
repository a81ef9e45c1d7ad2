* ====================================================================
* comparator.sp   continuous-time detector comparator
* ====================================================================
.subckt comparator inp inn cmp vbn vbp test vdd vss

* --------------------------------------------------------------------
* Test gating
* --------------------------------------------------------------------
XMIP testb test vdd vdd sg13_lv_pmos w=1u l=0.13u       ; logic inverter
XMIN testb test vss vss sg13_lv_nmos w=0.5u l=0.13u     ; logic inverter
XMGN pb test  vbp vss sg13_lv_nmos w=1u l=0.13u         ; transmission gate for vbp
XMGP pb testb vbp vdd sg13_lv_pmos w=1u l=0.13u         ; transmission gate for vbp
XMGU pb test  vdd vdd sg13_lv_pmos w=1u l=0.13u         ; holds the sources off

* --------------------------------------------------------------------
* Input stage
* --------------------------------------------------------------------
XMT  tail pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4     ; 8 units
XM1  d1 inn tail vdd sg13_lv_pmos w=20u l=1u ng=2       ; 20 um2 for offset, low Vgs for the 0.4 V input level
XM2  o1 inp tail vdd sg13_lv_pmos w=20u l=1u ng=2       ; 20 um2 for offset
XM3  d1 d1 vss vss sg13_lv_nmos w=4u l=0.5u             ; mirror load
XM4  o1 d1 vss vss sg13_lv_nmos w=4u l=0.5u             ; mirror load
XMPD o1 testb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; keeps the second stage off

* --------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------
XM5  o2 o1 vss vss sg13_lv_nmos w=6.6u l=0.5u           ; trimmed for zero systematic offset
XM6  o2 pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4       ; 8 units
XMPD2 o2 testb vss vss sg13_lv_nmos w=0.5u l=0.13u     ; cmp low when off, XM5 sees no Vds
Cwo2 o2 vss 5f                                          ; wire estimate

* --------------------------------------------------------------------
* Output buffer
* --------------------------------------------------------------------
XMB1P o3 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u           ; inverter
XMB1N o3 o2 vss vss sg13_lv_nmos w=1u l=0.13u           ; inverter
XMB2P cmp o3 vdd vdd sg13_lv_pmos w=4u l=0.13u          ; drives the logic input
XMB2N cmp o3 vss vss sg13_lv_nmos w=2u l=0.13u          ; drives the logic input

.ends comparator
