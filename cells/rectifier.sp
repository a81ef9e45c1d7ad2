* ====================================================================
* rectifier.sp   AC-coupled gain stages and full-wave valley detector
* ====================================================================
.subckt rectifier inp inn out vcm vbn vbp test vdd vss

* --------------------------------------------------------------------
* Test gating
* --------------------------------------------------------------------
XMIP testb test vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; logic inverter
XMIN testb test vss vss sg13_lv_nmos w=0.5u l=0.13u     ; logic inverter
XMGA nb    test vbn vss sg13_lv_nmos w=1u   l=0.13u     ; passes a gate line only
XMGB nb    testb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; holds the sinks off
XMGN pb    test  vbp vss sg13_lv_nmos w=1u l=0.13u      ; transmission gate for vbp
XMGP pb    testb vbp vdd sg13_lv_pmos w=1u l=0.13u      ; transmission gate for vbp
XMGU pb    test  vdd vdd sg13_lv_pmos w=1u l=0.13u      ; holds the pull-up off
XMH  hdr   testb vdd vdd sg13_lv_pmos w=30u l=0.3u ng=3  ; 40 mV drop at 270 uA, 12 nA off at ff_hot

* --------------------------------------------------------------------
* Gate bias and input coupling
* --------------------------------------------------------------------
XRGT hdr gb vss rppd w=0.5u l=80u b=0                   ; 41 k, gates near 0.65 vdd
XRGB gb  vss vss rppd w=0.5u l=150u b=0                 ; 77 k, tails keep 50 mV at ss and 27 C
XCG  gb  vss cap_cmim w=14u l=14u                       ; 0.3 pF, AC ground for the gate bias resistors
XC1P inp g1p cap_cmim w=12u l=12u                       ; 216 fF, 0.78 of the input at the stage 1 gates
XC1N inn g1n cap_cmim w=12u l=12u                       ; 216 fF
XRB1P g1p gb vss rppd w=0.5u l=190u b=0                 ; 100 k, 7 MHz high-pass
XRB1N g1n gb vss rppd w=0.5u l=190u b=0                 ; 100 k
Cbp1p g1p vss 6f                                        ; bottom plate estimate
Cbp1n g1n vss 6f                                        ; bottom plate estimate

* --------------------------------------------------------------------
* Gain stages
* --------------------------------------------------------------------
* Each stage is AC-coupled to the next, so that the offset of one stage
* times its gain cannot unbalance the next. The gain follows the tail
* current, so the tails are long devices of 320 and 416 um2, about 0.4%
* of current sigma by the kit's figures.
XMT1 tail1 nb vss vss sg13_lv_nmos w=80u l=4u ng=80     ; 80 units of 1u/4u, 70 uA
XM1P a1n g1p tail1 vss sg13_lv_nmos w=16u l=0.13u ng=2  ; weak inversion
XM1N a1p g1n tail1 vss sg13_lv_nmos w=16u l=0.13u ng=2  ; matched to XM1P
XRL1P hdr a1p vss rppd w=2u l=100u b=0                  ; 13 k, gain 3.8 at 250 MHz
XRL1N hdr a1n vss rppd w=2u l=100u b=0                  ; 13 k
XC2P g2p a1p cap_cmim w=10u l=10u                       ; 150 fF, 0.73 at the next gates, bottom plate on a1p
XC2N g2n a1n cap_cmim w=10u l=10u                       ; 150 fF, bottom plate on a1n
Cbp2p a1p vss 5f                                        ; bottom plate estimate
Cbp2n a1n vss 5f                                        ; bottom plate estimate
XRB2P g2p gb vss rppd w=0.5u l=190u b=0                 ; 100 k, 11 MHz high-pass
XRB2N g2n gb vss rppd w=0.5u l=190u b=0                 ; 100 k

XMT2 tail2 nb vss vss sg13_lv_nmos w=104u l=4u ng=104   ; 104 units of 1u/4u, 90 uA
XM2P a2n g2p tail2 vss sg13_lv_nmos w=16u l=0.13u ng=2  ; weak inversion
XM2N a2p g2n tail2 vss sg13_lv_nmos w=16u l=0.13u ng=2  ; matched to XM2P
XRL2P hdr a2p vss rppd w=2u l=64u b=0                   ; 8.3 k, gain 3.8 at 250 MHz with the larger tail
XRL2N hdr a2n vss rppd w=2u l=64u b=0                   ; 8.3 k
XC3P g3p a2p cap_cmim w=10u l=10u                       ; 150 fF, 0.73 at the next gates, bottom plate on a2p
XC3N g3n a2n cap_cmim w=10u l=10u                       ; 150 fF, bottom plate on a2n
Cbp3p a2p vss 5f                                        ; bottom plate estimate
Cbp3n a2n vss 5f                                        ; bottom plate estimate
XRB3P g3p gb vss rppd w=0.5u l=190u b=0                 ; 100 k, 11 MHz high-pass
XRB3N g3n gb vss rppd w=0.5u l=190u b=0                 ; 100 k

XMT3 tail3 nb vss vss sg13_lv_nmos w=104u l=4u ng=104   ; 104 units of 1u/4u, 90 uA
XM3P bn g3p tail3 vss sg13_lv_nmos w=16u l=0.13u ng=2   ; weak inversion
XM3N bp g3n tail3 vss sg13_lv_nmos w=16u l=0.13u ng=2   ; matched to XM3P
XRL3P hdr bp vss rppd w=2u l=64u b=0                    ; 8.3 k, gain 3.7 at 250 MHz, 0.37 V per side at full switching
XRL3N hdr bn vss rppd w=2u l=64u b=0                    ; 8.3 k
Cwbp bp vss 3f                                          ; wire estimate
Cwbn bn vss 3f                                          ; wire estimate

* --------------------------------------------------------------------
* Output coupling
* --------------------------------------------------------------------
XC4P hp bp cap_cmim w=13u l=13u                         ; 250 fF, four times the follower gate
XC4N hn bn cap_cmim w=13u l=13u                         ; 250 fF
Cbp4p bp vss 12f                                        ; bottom plate estimate
Cbp4n bn vss 12f                                        ; bottom plate estimate
XRB4P hp vcm vss rppd w=0.5u l=95u b=0                  ; 50 k, 13 MHz high-pass
XRB4N hn vcm vss rppd w=0.5u l=95u b=0                  ; 50 k

* --------------------------------------------------------------------
* Valley detector
* --------------------------------------------------------------------
* PMOS followers, because they match about twice as well as NMOS of the
* same gate area. Both sit in one well tied to hold, so no body effect
* moves the level, which is one Vsg above the lower of hp and hn.
XMFP vss hp hold hold sg13_lv_pmos w=24u l=0.5u ng=4    ; 12 um2, 0.64 mV of Vt sigma
XMFN vss hn hold hold sg13_lv_pmos w=24u l=0.5u ng=4    ; matched to XMFP
XMPU hold pb vdd vdd sg13_lv_pmos w=32u l=2.5u ng=4     ; about 4 uA, 80 um2 so that its mismatch moves hold little
XCH  hold vss cap_cmim w=18u l=18u                      ; 0.5 pF, bottom plate on vss

* --------------------------------------------------------------------
* Ripple filter
* --------------------------------------------------------------------
XRF  hold out vss rppd w=0.5u l=9.6u b=0                ; 5 k, 5 ns with XCF and the comparator gates
XCF  out vss cap_cmim w=18u l=18u                       ; 0.5 pF, bottom plate on vss

.ends rectifier
