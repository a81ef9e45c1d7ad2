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
*
* Every drain of the core is held against vdd. XM30 and XM31 give XM3 and XM4
* the same small Vds. XM33 holds the drain of XM2 at its own Vgs through the
* cascode XM32, because a plain NMOS cascode left 0.45% of supply dependence.
* The width of XM33 sets that drain voltage and with it the temperature
* coefficient of the core, so it is not free for headroom alone.
XM1   core_n       core_n       vss          vss  sg13_lv_nmos w=4u   l=0.5u ng=4   ; 4 units, 10 uA
XM2   core_d       core_n       core_r       vss  sg13_lv_nmos w=32u  l=0.5u ng=32  ; K = 8, 81 mV across XR1
XR1   core_r       vss          vss               rppd         w=0.5u l=15.7u b=0    ; 8.1 kohm for 10 uA at tt
XM3   mirror_out   core_p       vdd          vdd  sg13_lv_pmos w=16u  l=0.5u ng=2   ; 4 units
XM4   mirror_in    core_p       vdd          vdd  sg13_lv_pmos w=16u  l=0.5u ng=2   ; matched to XM3
XM30  core_n       cascode_p    mirror_out   vdd  sg13_lv_pmos w=16u  l=0.5u ng=2   ; matched to XM31
XM31  core_p       cascode_p    mirror_in    vdd  sg13_lv_pmos w=16u  l=0.5u ng=2   ; same density as XM4, Vsg tracks
XM5   core_p       en           core_switch  vss  sg13_lv_nmos w=4u   l=0.13u       ; short, 9 nA off at ff_hot
XM32  core_switch  core_gate    core_d       vss  sg13_lv_nmos w=16u  l=0.5u ng=2   ; wide, low Vgs for ss_cold headroom
XM33  core_gate    core_d       vss          vss  sg13_lv_nmos w=3u   l=0.5u ng=3   ; 0.46 unit density, core_d about 55 mV below core_n
XM34  core_gate    core_p       vdd          vdd  sg13_lv_pmos w=8u   l=1u          ; long, its current moves 2% at most over supply

* -----------------------------------------------------------------------------
* PMOS cascode bias
* -----------------------------------------------------------------------------
* XM37 puts about 0.15 V (tt) across XM3, XM4 and XM14. More would push XM31
* into triode at ff_hot, where Vsg of XM4 is only 0.35 V.
XM35  cascode_tail core_n       vss          vss  sg13_lv_nmos w=2u   l=0.5u ng=2   ; 2 units
XM36  cascode_p    core_gate    cascode_tail vss  sg13_lv_nmos w=1u   l=0.13u       ; short, low leakage in power-down
XM37  cascode_p    cascode_p    vdd          vdd  sg13_lv_pmos w=2u   l=1.6u        ; Vsg 0.15 V above the cascodes

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* XM6 holds start low against XM7 once the core carries about a tenth of its
* current. Below that XM9 pulls core_p down through XM5, and XM38 pulls the
* cascode line, which stays near vdd while the core is off. No enable edge is
* needed, so the cell also starts when en is high through a supply ramp.
XM6   start        core_n       vss          vss  sg13_lv_nmos w=8u   l=0.5u ng=2   ; 3.5 uA at 10% of final
XM7   start        enb          vdd          vdd  sg13_lv_pmos w=0.4u l=4u          ; 3.5 uA pull-up
XM8   start        enb          vss          vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds a node
XM9   core_switch  start        vss          vss  sg13_lv_nmos w=0.5u l=1u          ; 49 uA peak
XM38  cascode_p    start        vss          vss  sg13_lv_nmos w=0.5u l=1u          ; matched to XM9

* -----------------------------------------------------------------------------
* Power-down clamps
* -----------------------------------------------------------------------------
XM10  core_n       enb          vss          vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds a node
XM11  core_p       en           vdd          vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum, holds a node
XM39  cascode_p    en           vdd          vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum, holds a node
XM40  core_gate    enb          vss          vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds a node
XM41  vbp_gate     enb          vss          vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds a node
XM12  vbn          enb          vss          vss  sg13_lv_nmos w=1u   l=0.13u       ; empties the load in 3 ns
XM13  vbp          en           vdd          vdd  sg13_lv_pmos w=2u   l=0.13u       ; empties the load in 3 ns

* -----------------------------------------------------------------------------
* vbn output
* -----------------------------------------------------------------------------
XM14  vbn_mirror   core_p       vdd          vdd  sg13_lv_pmos w=64u  l=0.5u ng=8   ; 16 units, 40 uA
XM42  vbn          cascode_p    vbn_mirror   vdd  sg13_lv_pmos w=64u  l=0.5u ng=8   ; matched to XM30
XM15  vbn          vbn          vss          vss  sg13_lv_nmos w=16u  l=0.5u ng=16  ; 0.6 mS against 5.4 pF of load

* -----------------------------------------------------------------------------
* vbp output
* -----------------------------------------------------------------------------
* XM44 regulates the drain of XM16 like XM33 in the core. XM17 is placed above
* the cascode because vbp sits at vdd in power-down, and a 0.5 um cascode there
* leaked 85 nA at ff_hot. At ss_cold and 1.08 V its drop leaves XM43 in triode,
* and the loop of XM44 still holds vbp_tail.
XM16  vbp_tail     core_n       vss          vss  sg13_lv_nmos w=21u  l=0.5u ng=21  ; 21 units, 50 uA at 0.29 V
XM43  vbp_switch   vbp_gate     vbp_tail     vss  sg13_lv_nmos w=20u  l=0.5u ng=2   ; wide, low Vgs for ss_cold headroom
XM17  vbp          en           vbp_switch   vss  sg13_lv_nmos w=4u   l=0.13u       ; 0.2 V drop at 50 uA
XM44  vbp_gate     vbp_tail     vss          vss  sg13_lv_nmos w=3u   l=0.5u ng=3   ; matched to XM33
XM45  vbp_gate     core_p       vdd          vdd  sg13_lv_pmos w=8u   l=1u          ; matched to XM34
XM18  vbp          vbp          vdd          vdd  sg13_lv_pmos w=80u  l=0.5u ng=20  ; 20 units, 0.8 mS against 7.4 pF

* -----------------------------------------------------------------------------
* vbn slew boost
* -----------------------------------------------------------------------------
* The follower XM22 charges the vbn load until the replica XM20 carries more
* than the core copy XM19, which is at half of the final current. The diode
* XM15 settles the rest, and XM22 is off at the operating point.
XM19  boost_n      core_p       vdd          vdd  sg13_lv_pmos w=4u   l=0.5u        ; 1 unit
XM20  boost_n      vbn          vss          vss  sg13_lv_nmos w=2u   l=0.5u ng=2   ; 2 units, trips at 50%
XM21  boost_n      enb          vss          vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds a node
XM22  vdd          boost_n      vbn          vss  sg13_lv_nmos w=4u   l=0.13u       ; 0.5 mA peak

* -----------------------------------------------------------------------------
* vbp slew boost
* -----------------------------------------------------------------------------
* XM27 sits in its own well tied to vbp. With the well on vdd the body effect
* at ss_cold stopped the follower 25 mV short of its trip point.
XM23  boost_p      core_n       boost_p_tail vss  sg13_lv_nmos w=1u   l=0.5u        ; 1 unit
XM24  boost_p_tail en           vss          vss  sg13_lv_nmos w=0.5u l=0.13u       ; stacks XM23 in power-down
XM25  boost_p      vbp          vdd          vdd  sg13_lv_pmos w=6u   l=0.5u        ; 1.5 units, trips at 67%
XM26  boost_p      en           vdd          vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum, holds a node
XM27  vss          boost_p      vbp          vbp  sg13_lv_pmos w=8u   l=0.3u        ; 0.2 mA peak, low leakage

* -----------------------------------------------------------------------------
* enb driver
* -----------------------------------------------------------------------------
XM28  enb          en           vss          vss  sg13_lv_nmos w=2u   l=0.13u       ; 0.5 ns fall into 300 fF
XM29  enb          en           vdd          vdd  sg13_lv_pmos w=4u   l=0.13u       ; 0.6 ns rise into 300 fF

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw1   core_n       vss  5f                                                      ; wire estimate
Cw2   core_p       vss  5f                                                      ; wire estimate
Cw3   start        vss  2f                                                      ; wire estimate
Cw4   boost_n      vss  2f                                                      ; wire estimate
Cw5   boost_p      vss  2f                                                      ; wire estimate
Cw6   enb          vss  10f                                                     ; wire estimate
Cw7   cascode_p    vss  5f                                                      ; wire estimate
Cw8   core_gate    vss  2f                                                      ; wire estimate
Cw9   vbp_gate     vss  2f                                                      ; wire estimate

.ends
