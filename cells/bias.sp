* =============================================================================
* bias.sp    constant-gm bias with power-down and start-up
* =============================================================================

.subckt bias vdd vss en enb vbn vbp

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------
* Every l=0.5u NMOS that sets or copies vbn uses 1 um fingers, because the
* w=1u unit defines vbn. A 10 um finger of this kit carries about 1.7 times
* more current per um at the same gate voltage (tt).
XM1   core_n   core_n  vss      vss  sg13_lv_nmos w=4u   l=0.5u ng=4    ; 4 units, 10 uA
XM2   core_d   core_n  core_r   vss  sg13_lv_nmos w=32u  l=0.5u ng=32   ; K = 8, 95 mV across XR1
XR1   core_r   vss     vss           rppd         w=0.5u l=19.5u b=0    ; 10 kohm for 10 uA at tt
XM3   core_n   core_p  vdd      vdd  sg13_lv_pmos w=16u  l=0.5u ng=2    ; 4 units
XM4   core_p   core_p  vdd      vdd  sg13_lv_pmos w=16u  l=0.5u ng=2    ; matched to XM3
XM5   core_p   en      core_d   vss  sg13_lv_nmos w=2u   l=0.13u        ; stacks XM2 in power-down

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* XM6 holds start low against XM7 once the core carries about a tenth of its
* current. Below that XM9 pulls core_p down. No enable edge is needed, so the
* cell also starts when en is high through a supply ramp.
XM6   start    core_n  vss      vss  sg13_lv_nmos w=8u   l=0.5u ng=2    ; 3.5 uA at 10% of final
XM7   start    enb     vdd      vdd  sg13_lv_pmos w=0.4u l=4u           ; 3.5 uA pull-up
XM8   start    enb     vss      vss  sg13_lv_nmos w=0.5u l=0.13u        ; minimum, holds a node
XM9   core_d   start   vss      vss  sg13_lv_nmos w=0.5u l=1u           ; 45 uA peak, little overshoot

* -----------------------------------------------------------------------------
* Power-down clamps
* -----------------------------------------------------------------------------
XM10  core_n   enb     vss      vss  sg13_lv_nmos w=0.5u l=0.13u        ; minimum, holds a node
XM11  core_p   en      vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u        ; minimum, holds a node
XM12  vbn      enb     vss      vss  sg13_lv_nmos w=1u   l=0.13u        ; empties the load in 3 ns
XM13  vbp      en      vdd      vdd  sg13_lv_pmos w=2u   l=0.13u        ; empties the load in 3 ns

* -----------------------------------------------------------------------------
* vbn output
* -----------------------------------------------------------------------------
XM14  vbn      core_p  vdd      vdd  sg13_lv_pmos w=64u  l=0.5u ng=8    ; 16 units, 40 uA
XM15  vbn      vbn     vss      vss  sg13_lv_nmos w=16u  l=0.5u ng=16   ; 0.6 mS against 5.4 pF of load

* -----------------------------------------------------------------------------
* vbp output
* -----------------------------------------------------------------------------
* XM17 is placed above XM16 because vbp sits at vdd in power-down. XM16 alone
* would leak about 0.25 uA at ff_hot.
XM16  vbp_tail core_n  vss      vss  sg13_lv_nmos w=17u  l=0.5u ng=17   ; 17 units, 49 uA with CLM
XM17  vbp      en      vbp_tail vss  sg13_lv_nmos w=4u   l=0.13u        ; 0.2 V drop at 49 uA
XM18  vbp      vbp     vdd      vdd  sg13_lv_pmos w=80u  l=0.5u ng=8    ; 0.8 mS against 7.4 pF of load

* -----------------------------------------------------------------------------
* vbn slew boost
* -----------------------------------------------------------------------------
* The follower XM22 charges the vbn load until the replica XM20 carries more
* than the core copy XM19, which is at half of the final current. The diode
* XM15 settles the rest, and XM22 is off at the operating point.
XM19  boost_n  core_p  vdd      vdd  sg13_lv_pmos w=4u   l=0.5u         ; 1 unit
XM20  boost_n  vbn     vss      vss  sg13_lv_nmos w=2u   l=0.5u ng=2    ; 2 units, trips at 50%
XM21  boost_n  enb     vss      vss  sg13_lv_nmos w=0.5u l=0.13u        ; minimum, holds a node
XM22  vdd      boost_n vbn      vss  sg13_lv_nmos w=4u   l=0.13u        ; 0.5 mA peak

* -----------------------------------------------------------------------------
* vbp slew boost
* -----------------------------------------------------------------------------
* XM27 sits in its own well tied to vbp. With the well on vdd the body effect
* at ss_cold stopped the follower 25 mV short of its trip point.
XM23  boost_p  core_n  boost_p_tail vss sg13_lv_nmos w=1u l=0.5u ng=1   ; 1 unit
XM24  boost_p_tail en  vss      vss  sg13_lv_nmos w=0.5u l=0.13u        ; stacks XM23 in power-down
XM25  boost_p  vbp     vdd      vdd  sg13_lv_pmos w=6u   l=0.5u         ; 1.5 units, trips at 67%
XM26  boost_p  en      vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u        ; minimum, holds a node
XM27  vss      boost_p vbp      vbp  sg13_lv_pmos w=8u   l=0.3u         ; 0.2 mA peak, low leakage

* -----------------------------------------------------------------------------
* enb driver
* -----------------------------------------------------------------------------
XM28  enb      en      vss      vss  sg13_lv_nmos w=2u   l=0.13u        ; 0.5 ns fall into 300 fF
XM29  enb      en      vdd      vdd  sg13_lv_pmos w=4u   l=0.13u        ; 0.6 ns rise into 300 fF

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw1   core_n   vss  5f                                                  ; wire estimate
Cw2   core_p   vss  5f                                                  ; wire estimate
Cw3   start    vss  2f                                                  ; wire estimate
Cw4   boost_n  vss  2f                                                  ; wire estimate
Cw5   boost_p  vss  2f                                                  ; wire estimate
Cw6   enb      vss  10f                                                 ; wire estimate

.ends
