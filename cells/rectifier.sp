* ====================================================================
* rectifier.sp   AC-coupled gain stage and full-wave peak detector
* ====================================================================
.subckt rectifier inp inn out vcm vbn vbp test vdd vss

* --------------------------------------------------------------------
* Test gating
* --------------------------------------------------------------------
XMIP testb test vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; logic inverter
XMIN testb test vss vss sg13_lv_nmos w=0.5u l=0.13u     ; logic inverter
XMGP nb    test vbn vss sg13_lv_nmos w=1u   l=0.13u     ; passes a gate line only
XMGN nb    testb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; holds the sinks off

* --------------------------------------------------------------------
* Input coupling
* --------------------------------------------------------------------
XC1P inp gp cap_cmim w=7u l=10u                         ; 105 fF, keeps the filter load low
XC1N inn gn cap_cmim w=7u l=10u                         ; 105 fF
XRBP gp vcm vss rppd w=0.5u l=190u b=0                  ; 100 k, 16 MHz high-pass
XRBN gn vcm vss rppd w=0.5u l=190u b=0                  ; 100 k
Cbp1p gp vss 4f                                         ; bottom plate estimate
Cbp1n gn vss 4f                                         ; bottom plate estimate
Cw1p  gp vss 3f                                         ; wire estimate
Cw1n  gn vss 3f                                         ; wire estimate

* --------------------------------------------------------------------
* Gain stages
* --------------------------------------------------------------------
XM1P an gp tail1 vss sg13_lv_nmos w=6u l=0.13u          ; weak inversion, offset blocked by XC2
XM1N ap gn tail1 vss sg13_lv_nmos w=6u l=0.13u          ; weak inversion, small gate
XRL1P vdd ap vss rppd w=0.5u l=26u b=0                  ; 13.6 k
XRL1N vdd an vss rppd w=0.5u l=26u b=0                  ; 13.6 k
XMT1 tail1 nb vss vss sg13_lv_nmos w=10u l=0.5u         ; 10 units, 0.25 V across each load
Cw1ap ap vss 3f                                         ; wire estimate
Cw1an an vss 3f                                         ; wire estimate

XM2P bn ap tail2 vss sg13_lv_nmos w=6u l=0.13u          ; weak inversion, gain 2.5 at 250 MHz
XM2N bp an tail2 vss sg13_lv_nmos w=6u l=0.13u          ; weak inversion
* Stage 1 pulls the stage 2 gates to vdd when off, so the stage 2 loads
* hang from a header to keep vdd off the tail sink.
XMH  hdr testb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2   ; 7 mV drop at 36 uA, 8 nA off
XRL2P hdr bp vss rppd w=0.5u l=26u b=0                  ; 13.6 k
XRL2N hdr bn vss rppd w=0.5u l=26u b=0                  ; 13.6 k
XMT2 tail2 nb vss vss sg13_lv_nmos w=10u l=0.5u         ; 10 units
Cw2bp bp vss 3f                                         ; wire estimate
Cw2bn bn vss 3f                                         ; wire estimate

* --------------------------------------------------------------------
* Output coupling
* --------------------------------------------------------------------
XC2P hp bp cap_cmim w=12u l=11u                         ; 200 fF, five times the follower gate
XC2N hn bn cap_cmim w=12u l=11u                         ; 200 fF
Cbp2p bp vss 10f                                        ; bottom plate estimate
Cbp2n bn vss 10f                                        ; bottom plate estimate
XRB2P hp vcm vss rppd w=0.5u l=95u b=0                  ; 50 k, 13 MHz high-pass
XRB2N hn vcm vss rppd w=0.5u l=95u b=0                  ; 50 k

* --------------------------------------------------------------------
* Peak detector
* --------------------------------------------------------------------
XMFP vdd hp hold vss sg13_lv_nmos w=4u l=1u             ; 4 um2, a 20 um2 gate halves the gain at 250 MHz
XMFN vdd hn hold vss sg13_lv_nmos w=4u l=1u             ; 4 um2
XMS1 hold nb s1 vss sg13_lv_nmos w=2u l=0.5u            ; stack of five, about 2 uA, peaks stay in weak inversion
XMS2 s1   nb s2 vss sg13_lv_nmos w=2u l=0.5u            ; stack
XMS3 s2   nb s3 vss sg13_lv_nmos w=2u l=0.5u            ; stack
XMS4 s3   nb s4 vss sg13_lv_nmos w=2u l=0.5u            ; stack
XMS5 s4   nb vss vss sg13_lv_nmos w=2u l=0.5u           ; stack
XCH  hold vss cap_cmim w=26u l=26u                      ; 1 pF, 4 mV droop a half cycle, bottom plate on vss

* --------------------------------------------------------------------
* Ripple filter
* --------------------------------------------------------------------
XRF  hold out vss rppd w=0.5u l=38u b=0                 ; 20 k, 20 ns with XCF
XCF  out vss cap_cmim w=26u l=26u                       ; 1 pF, bottom plate on vss

.ends rectifier
