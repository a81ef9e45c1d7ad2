* ====================================================================
* atten.sp   test-mode shunt attenuator across the pins
* ====================================================================
.subckt atten inp inn test vdd vss

* --------------------------------------------------------------------
* Test gating
* --------------------------------------------------------------------
XMIP testb test vdd vdd sg13_lv_pmos w=2u l=0.13u       ; drives the 10 um2 switch gate
XMIN testb test vss vss sg13_lv_nmos w=1u l=0.13u       ; drives the switch gate

* --------------------------------------------------------------------
* Shunt
* --------------------------------------------------------------------
XRP  inp sp vss rppd w=10u l=0.7u b=0                   ; 25 ohm, about 5 to 1 with the switch
XMSW sp testb sn vdd sg13_lv_pmos w=80u l=0.13u ng=16   ; 60 ohm at the 0.8 V pin level
XRN  sn inn vss rppd w=10u l=0.7u b=0                   ; 25 ohm

.ends atten
