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
* XM4 is a plain diode, so XM3, XM4 and XM14 all sit at Vds = Vsg4. A cascoded
* diode needs Vsg4 to cover the saturation voltages of XM4 and of its cascode,
* and at ff_hot it fell 20 mV short.
* XM37 senses the drain of XM3 and drives the cascode line until that drain
* sits at the Vsg of XM37, a copy of XM4 at the same density. An L = 0.5 um
* PMOS moves 19% per volt of Vds, so the drains must match at every corner to
* keep the temperature behaviour of the core.
*
* XM33 holds the drain of XM2 at its own Vgs through the cascode XM32, because
* a plain NMOS cascode left 0.45% of supply dependence. The Vds of XM2 falls
* from 0.40 V (ss_cold) to 0.20 V (ff_hot), and its DIBL sets the temperature
* coefficient of the core, so XM33 is not free for headroom alone.
XM1   core_n       core_n       vss          vss         sg13_lv_nmos w=4u    l=0.5u ng=4   ; 4 units, 10 uA
XM2   core_d       core_n       core_r       vss         sg13_lv_nmos w=32u   l=0.5u ng=32  ; K = 8, 85 mV across XR1
XR1   core_r       vss          vss                      rppd         w=0.5u  l=16.23u b=0   ; 8.4 kohm for 10 uA at tt
XM3   mirror_out   core_p       vdd          vdd         sg13_lv_pmos w=32u   l=0.5u ng=4   ; 4 units, Vsg 0.46 V at ss_cold leaves 56 mV on XM32
XM4   core_p       core_p       vdd          vdd         sg13_lv_pmos w=32u   l=0.5u ng=4   ; matched to XM3
XM30  core_n       cascode_p    mirror_out   mirror_out  sg13_lv_pmos w=64u   l=0.5u ng=8   ; own well, Vsg 0.44 V at ss_cold leaves 86 mV on XM35
XM37  cascode_p    mirror_out   vdd          vdd         sg13_lv_pmos w=16u   l=0.5u ng=2   ; density of XM4 at 5.4 uA, drains match within 11 mV
XM35  cascode_tail core_n       vss          vss         sg13_lv_nmos w=2u    l=0.5u ng=2   ; 2 units, 5.4 uA
XM36  cascode_p    en           cascode_tail vss         sg13_lv_nmos w=1u    l=0.13u       ; switch, short for low leakage, 15 mV drop
XM32  core_p       core_gate    core_mid     vss         sg13_lv_nmos w=16u   l=0.5u ng=2   ; wide, Vgs 0.40 V at ss_cold
XM46  core_mid     en           core_d       vss         sg13_lv_nmos w=8u    l=0.13u       ; switch, 11 mV at ss_cold, 7.5 nA off at ff_hot
XM5   core_p       en           core_switch  vss         sg13_lv_nmos w=4u    l=0.13u       ; start-up path only, off in power-down
XM33  core_gate    core_d       vss          vss         sg13_lv_nmos w=0.42u l=0.3u        ; 1.4 uA, puts 193 mV on XM2 at ff_hot
XM34  core_gate    core_p       vdd          vdd         sg13_lv_pmos w=12u   l=2u   ng=2   ; long, 1.4 uA, moves 1.4% from 1.08 to 1.32 V (tt)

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
XM14  vbn_mirror   core_p       vdd          vdd         sg13_lv_pmos w=128u  l=0.5u ng=16  ; 16 units, 40 uA
XM42  vbn          cascode_p    vbn_mirror   vbn_mirror  sg13_lv_pmos w=128u  l=0.5u ng=16  ; own well, twice the density of XM30, 230 mV at ss_cold
XM15  vbn          vbn          vss          vss         sg13_lv_nmos w=16u   l=0.5u ng=16  ; 0.65 mS against 5.4 pF of load

* -----------------------------------------------------------------------------
* vbp output
* -----------------------------------------------------------------------------
* XM44 regulates the drain of XM16 like XM33 in the core. XM17 sits below the
* cascode, where its gate has 0.7 V of drive at ss_cold. A wide cascode on vbp
* leaks about 80 nA at ff_hot in power-down, so XM17 blocks that path too.
*
* XCB ties vbp to vdd above the bandwidth of XM18. The gate-drain capacitance
* of the section current sources pulls vbp towards quiet nodes, and the output
* common mode moves almost one to one with the error of vbp at 100 MHz.
XM16  vbp_tail     core_n       vss          vss  sg13_lv_nmos w=21u  l=0.5u ng=21  ; 21 units, 51 uA at 0.30 V
XM17  vbp_switch   en           vbp_tail     vss  sg13_lv_nmos w=8u   l=0.13u       ; switch, 19 mV at ss_cold
XM43  vbp          vbp_gate     vbp_switch   vss  sg13_lv_nmos w=20u  l=0.5u ng=2   ; wide, Vgs 0.44 V at ss_cold leaves 92 mV on it
XM44  vbp_gate     vbp_tail     vss          vss  sg13_lv_nmos w=1.65u l=0.5u       ; 1.8 uA, puts 223 mV on XM16 at ff_hot
XM45  vbp_gate     core_p       vdd          vdd  sg13_lv_pmos w=16u  l=2u   ng=2   ; long, as XM34
XM18  vbp          vbp          vdd          vdd  sg13_lv_pmos w=80u  l=0.5u ng=20  ; 20 units, 0.86 mS against 7.4 pF
XCB   vbp          vdd                            cap_cmim     w=44.7u l=44.7u      ; 3 pF, 2.7 dB less vbp error at 100 MHz

* -----------------------------------------------------------------------------
* vbn slew boost
* -----------------------------------------------------------------------------
* The follower XM22 charges the vbn load until the replica XM20 carries more
* than the core copy XM19, which is at half of the final current. The diode
* XM15 settles the rest, and XM22 is off at the operating point.
XM19  boost_n      core_p       vdd          vdd  sg13_lv_pmos w=8u   l=0.5u        ; 1 unit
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
XM27  vss          boost_p      vbp          vbp  sg13_lv_pmos w=12u  l=0.3u        ; 0.44 mA peak, also charges XCB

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
Cw10  mirror_out   vss  2f                                                      ; wire estimate

.ends
