* =============================================================================
* buffer.sp    source-follower output buffer into the mixer
* =============================================================================

.subckt buffer inp inn outp outn vbn enb vdd vss

* followers
XM1P  dd inp outp vss sg13_lv_nmos w=100u l=0.13u ng=10   ; gm 8 mS at 600 uA for a gain near 0.75 into 1 kohm
XM1N  dd inn outn vss sg13_lv_nmos w=100u l=0.13u ng=10   ; matched to XM1P

* drain header, off in power-down
XMH   dd enb vdd vdd sg13_lv_pmos w=100u l=0.3u ng=10    ; 50 mV drop at 1.2 mA, 40 nA off at ff_hot against 300 nA at l=0.13u

* sinks
XM2P  outp vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=240  ; 240 units of 2.5 uA
XM2N  outn vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=240  ; matched to XM2P

* wiring, wire estimate
CwD   dd   vss 30f
CwOP  outp vss 30f
CwON  outn vss 30f
.ends buffer
