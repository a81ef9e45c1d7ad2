* =============================================================================
* ssf_p.sp    second biquad, PMOS-input super source follower
* =============================================================================

* -----------------------------------------------------------------------------
* Switched capacitor arrays
* -----------------------------------------------------------------------------
* Units of one size in an array, switched in 1, 2, 4, 8.

* C1 from X to the output. The PMOS switches sit on the output side, so the
* swing of X never reaches a switch gate-source voltage. The bottom plates face
* the output. The fixed part and the capacitance of node X itself (sink
* drains, coupling to M7) scale with the code as the fixed part of ssf_n does.
.subckt ssf_p_c1 top bot sb0 sb1 sb2 sb3 vdd vss wu=8u wsw=1u cbp=3f nf=1
XCF   top bot cap_cmim w={sqrt(nf)*wu} l={sqrt(nf)*wu}   ; fixed part, nf units in one square

* bit 0
XC0A  top b0 cap_cmim w={wu} l={wu}
XS0   b0 sb0 bot vdd sg13_lv_pmos w={wsw} l=0.13u          ; switch width scales with its units

* bit 1
XC1A  top b1 cap_cmim w={wu} l={wu}
XC1B  top b1 cap_cmim w={wu} l={wu}
XS1   b1 sb1 bot vdd sg13_lv_pmos w={2*wsw} l=0.13u

* bit 2
XC2A  top b2 cap_cmim w={wu} l={wu}
XC2B  top b2 cap_cmim w={wu} l={wu}
XC2C  top b2 cap_cmim w={wu} l={wu}
XC2D  top b2 cap_cmim w={wu} l={wu}
XS2   b2 sb2 bot vdd sg13_lv_pmos w={4*wsw} l=0.13u ng=2

* bit 3
XC3A  top b3 cap_cmim w={wu} l={wu}
XC3B  top b3 cap_cmim w={wu} l={wu}
XC3C  top b3 cap_cmim w={wu} l={wu}
XC3D  top b3 cap_cmim w={wu} l={wu}
XC3E  top b3 cap_cmim w={wu} l={wu}
XC3F  top b3 cap_cmim w={wu} l={wu}
XC3G  top b3 cap_cmim w={wu} l={wu}
XC3H  top b3 cap_cmim w={wu} l={wu}
XS3   b3 sb3 bot vdd sg13_lv_pmos w={8*wsw} l=0.13u ng=4

* bottom plates and wiring, wire estimate
CbpF  bot vss {nf*cbp}
Cbp0  b0  vss {1*cbp}
Cbp1  b1  vss {2*cbp}
Cbp2  b2  vss {4*cbp}
Cbp3  b3  vss {8*cbp}
Cwt   top vss {4*cbp}
.ends ssf_p_c1

* C2 from the output to ground. The fixed part and the output node's own
* capacitance scale with the code as C1 does.
.subckt ssf_p_c2 top bot s0 s1 s2 s3 vss wu=8u wsw=1u cbp=3f nf=1
XCF   top bot cap_cmim w={sqrt(nf)*wu} l={sqrt(nf)*wu}   ; fixed part, nf units in one square

* bit 0
XC0A  top b0 cap_cmim w={wu} l={wu}
XS0   b0 s0 bot vss sg13_lv_nmos w={wsw} l=0.13u           ; switch width scales with its units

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
CbpF  bot vss {nf*cbp}
Cbp0  b0  vss {1*cbp}
Cbp1  b1  vss {2*cbp}
Cbp2  b2  vss {4*cbp}
Cbp3  b3  vss {8*cbp}
Cwt   top vss {7*cbp}
.ends ssf_p_c2

* -----------------------------------------------------------------------------
* Biquad
* -----------------------------------------------------------------------------
* Near the cut-off every device swings with a capacitor current set by the
* response, so each one runs at a low gm/Id: the followers near 9 S/A, the
* shunt M2 near 5 S/A behind a level shift, and the push device M7 beside
* it. M7 and M2 form a class-AB pair on each output.
.subckt ssf_p inp inn outp outn s0 s1 s2 s3 sb0 sb1 sb2 sb3 vbn vbp enb vdd vss

* followers M1, each in its own well
* The well sits 0.16 V below the source (tt), which lowers Vsg by about 30 mV
* so that M1 reaches 9 S/A without lifting the output common mode. The forward
* bias reaches 0.2 V at ff_hot, where the well draws under 1 nA.
* The drain goes straight to X. A cascode under M1 left it in triode at the
* signal peaks and set the 25 MHz HD3, while X has to swing by 0.2 V at
* 200 MHz.
XM1P  xp   inp  outp wp  sg13_lv_pmos w=64u  l=0.3u  ng=8    ; gm1 2.75 mS at 289 uA (tt), Vsd 0.41 V, 74 mV of margin at ss, bcs, 85 C
XM1N  xn   inn  outn wn  sg13_lv_pmos w=64u  l=0.3u  ng=8    ; matched to XM1P
XRWP  outp wp   vss      rppd w=0.5u l=29.07u b=0            ; 15 kohm at 10.7 uA, 0.16 V of well bias
XRWN  outn wn   vss      rppd w=0.5u l=29.07u b=0            ; matched to XRWP
XCWP  outp wp   cap_cmim w=14u l=14u                         ; 0.3 pF, holds the well on the source above 1 MHz
XCWN  outn wn   cap_cmim w=14u l=14u                         ; matched to XCWP
XMWP  wp   vbw  vss vss  sg13_lv_nmos w=2u   l=4u            ; long sink, 1.2 uS keeps the well within 2% of the source at DC
XMWN  wn   vbw  vss vss  sg13_lv_nmos w=2u   l=4u            ; matched to XMWP

* node X sinks, cascoded
* The conductance at X sets the damping. The cascode gives about 23 uS against
* 84 uS of the former triode stack, which with the drain conductance of M1
* (73 uS) lets the arrays set Q. The cascode is short and only half as wide as the
* lower device, because its drain capacitance sits on X.
XM3P  xp   vb3c sp  vss  sg13_lv_nmos w=224u l=0.25u ng=56   ; 296 uA for M1 and the level shift, 86 mV of margin (tt), 79 mV (ff_hot)
XM3N  xn   vb3c sn  vss  sg13_lv_nmos w=224u l=0.25u ng=56   ; matched to XM3P
XM6P  sp   vb3  vss vss  sg13_lv_nmos w=448u l=1u    ng=112  ; 20 S/A, Vds 0.21 V at every corner, 59 mV of margin at ff_hot
XM6N  sn   vb3  vss vss  sg13_lv_nmos w=448u l=1u    ng=112  ; matched to XM6P

* X held low in power-down
XMZP  xp   enb  vss vss  sg13_lv_nmos w=0.5u l=0.13u         ; clamp, off while running, 1.5 nA at ff_hot
XMZN  xn   enb  vss vss  sg13_lv_nmos w=0.5u l=0.13u         ; matched to XMZP

* shunt M2 on vss, its gate shifted above X
* The gate of M2 is also the drain of M9, so M2 is made wide enough to keep
* its Vgs 0.28 V below vdd at 1.08 V and 85 C on every process and passive
* corner, and the shift is cut to hold X where the sinks and M1 both keep
* their margins.
XM2P  outp g2p  vss vss  sg13_lv_nmos w=6u   l=0.3u          ; gm2 2.1 mS at 415 uA, Vgs 0.67 V (tt); 0.80 V at ss, bcs, 85 C
XM2N  outn g2n  vss vss  sg13_lv_nmos w=6u   l=0.3u          ; matched to XM2P
XM9P  g2p  vbp  vdd vdd  sg13_lv_pmos w=12u  l=0.5u  ng=3    ; 3 units, 7.5 uA through the shift resistor, 0.12 V of margin at ss, bcs, 85 C
XM9N  g2n  vbp  vdd vdd  sg13_lv_pmos w=12u  l=0.5u  ng=3    ; matched to XM9P
XR2P  g2p  xp   vss      rppd w=0.5u l=60u b=0               ; 31 kohm, 0.24 V of shift, X at 0.43 V (tt), 0.52 V at most
XR2N  g2n  xn   vss      rppd w=0.5u l=60u b=0               ; matched to XR2P
XCSP  xp   g2p  cap_cmim w=11.5u l=11.5u                     ; 0.2 pF, passes vx to the gate above 12 MHz
XCSN  xn   g2n  cap_cmim w=11.5u l=11.5u                     ; matched to XCSP

* push devices M7 from vdd, gates coupled from X
* M7 takes a larger share of the C2 current than M2, which lowers the swing
* that X needs at 200 MHz.
XM7P  outp g7p  vdd vdd  sg13_lv_pmos w=180u l=0.3u  ng=18   ; 420 uA supplies M2, gm7 5.1 mS at 12 S/A, 0.1 V of drain room at ss_cold
XM7N  outn g7n  vdd vdd  sg13_lv_pmos w=180u l=0.3u  ng=18   ; matched to XM7P
XC7P  xp   g7p  cap_cmim w=16u l=16u                         ; 0.39 pF against Cgg of M7, passes over half of vx
XC7N  xn   g7n  cap_cmim w=16u l=16u                         ; matched to XC7P
XR7P  rep  g7p  vss      rppd w=0.5u l=58.14u b=0            ; 30 kohm, bias from the replica
XR7N  rep  g7n  vss      rppd w=0.5u l=58.14u b=0            ; matched to XR7P

* output sources
XM4P  outp vbp  vdd vdd  sg13_lv_pmos w=456u l=0.5u  ng=114  ; 114 units of 2.5 uA, about the current of M1
XM4N  outn vbp  vdd vdd  sg13_lv_pmos w=456u l=0.5u  ng=114  ; matched to XM4P

* C1 from X to the output
XC1P  xp   outp sb0 sb1 sb2 sb3 vdd vss ssf_p_c1 wu=4.4639u nf=9.3 wsw=2.5u cbp=2.2f ; 30 fF units, 283 fF fixed, so that f0 and Q scale with the code as in ssf_n
XC1N  xn   outn sb0 sb1 sb2 sb3 vdd vss ssf_p_c1 wu=4.4639u nf=9.3 wsw=2.5u cbp=2.2f ; matched to the P side

* C2 from the output to ground
XC2P  outp vss  s0 s1 s2 s3 vss ssf_p_c2 wu=13.120u nf=9.3 wsw=5.6u cbp=4.4f ; 262 fF units, 2.44 pF fixed; Q 1.58 to 1.65 (tt) flattens the chain with the drawn ssf_n, whose wiring raises its own Q to 0.67
XC2N  outn vss  s0 s1 s2 s3 vss ssf_p_c2 wu=13.120u nf=9.3 wsw=5.6u cbp=4.4f ; matched to the P side

* CZ from the output to the input, fixed
* With Cgs of M1 it sets the zero. C1 alone moves the zero with the code as
* far as the response needs, and switched CZ units moved it too far.
XCZP  outp inp  cap_cmim w=10.16u l=10.16u                   ; 157 fF
XCZN  outn inn  cap_cmim w=10.16u l=10.16u                   ; matched to XCZP

* -----------------------------------------------------------------------------
* Bias, common to both sides
* -----------------------------------------------------------------------------
* Every bias starts from vbp or vbn, so it stops with them in power-down.

* sink gates, a replica of one sink at 1/14 of its current
* The cascode gate sits one rhigh drop above the lower gate. The falling
* resistance of rhigh with temperature and at bcs offsets the rising bias
* current, so the lower sink keeps 0.21 V at every corner, where rppd let it
* move from 0.13 to 0.23 V. The replica cascode has its drain on the lower
* gate, so the pair runs below saturation at ff_hot, which costs the mirror
* about 3%.
XM13  vb3  vb3c d13 vss  sg13_lv_nmos w=16u  l=0.25u ng=4    ; replica of XM3P
XM13B d13  vb3  vss vss  sg13_lv_nmos w=32u  l=1u    ng=8    ; replica of XM6P, 21 uA
XR13  vb3c vb3  vss      rhigh w=0.5u l=4.6u b=0             ; 15 kohm, 0.32 V at 21 uA (tt)
XM14  vb3c vbp  vdd vdd  sg13_lv_pmos w=32u  l=0.5u  ng=8    ; 8 units, charges the sink gates within the wake time

* well sink gate
XMBP  vbw  vbp  vdd vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4    ; 4 units
XMBW  vbw  vbw  vss vss  sg13_lv_nmos w=2u   l=4u            ; diode matched to XMWP

* push replica
XM10  rep  rep  vdd vdd  sg13_lv_pmos w=11.8u l=0.3u         ; diode at the length of M7, 28 uA for 420 uA in M7
XM11  rep  vbn  f11 vss  sg13_lv_nmos w=36u  l=0.5u  ng=36   ; stack of three, 28 uA slews the M7 gates down from vdd within the wake
XM11B f11  vbn  h11 vss  sg13_lv_nmos w=36u  l=0.5u  ng=36   ; stack, triode
XM11C h11  vbn  vss vss  sg13_lv_nmos w=36u  l=0.5u  ng=36   ; stack, triode

* replica off in power-down
* Left floating, the replica diode sat 0.14 V below vdd at ff_hot and M7
* mirrored its leakage up to 1.9 uA. XM20 ties the replica to vdd while enb
* is high. Its gate comes from an inverter on enb, not from vbp, because a
* pair ratioed on vbp let the tie turn on while running at 1.32 V and -40 C.
XM18  on   enb  vdd vdd  sg13_lv_pmos w=0.5u l=0.3u          ; inverter, long against leakage in power-down
XM19  on   enb  vss vss  sg13_lv_nmos w=0.5u l=0.13u         ; inverter
XM20  rep  on   vdd vdd  sg13_lv_pmos w=1u   l=0.3u          ; ties the replica to vdd in power-down

* wiring, wire estimate
CwXP  xp   vss 20f
CwXN  xn   vss 20f
CwOP  outp vss 30f
CwON  outn vss 30f
CwWP  wp   vss 30f                                           ; n-well to substrate and wiring
CwWN  wn   vss 30f
CwZP  inp  vss 19f                                           ; bottom plate of XCZP
CwZN  inn  vss 19f
CwGP  g2p  vss 4f                                            ; bottom plate of XCSP
CwGN  g2n  vss 4f
CwSP  g7p  vss 6f                                            ; bottom plate of XC7P
CwSN  g7n  vss 6f
.ends ssf_p
