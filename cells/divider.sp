* ====================================================================
* divider.sp   reference divider and shared detector bias
* ====================================================================
.subckt divider inp inn dp dn vcm test vdd vss

* --------------------------------------------------------------------
* Test gating
* --------------------------------------------------------------------
XMIP testb test vdd vdd sg13_lv_pmos w=1u l=0.13u       ; logic inverter
XMIN testb test vss vss sg13_lv_nmos w=0.5u l=0.13u     ; logic inverter

* --------------------------------------------------------------------
* Signal divider
* --------------------------------------------------------------------
* The switch sits at the centre of the string, on the pin common mode,
* so that its resistance adds to the tapped part and moves k least.
XRAP inp dp vss rppd w=1u l=5.34u b=0                   ; 1.46 k
XRBP dp  cp vss rppd w=1u l=9.07u b=0                   ; 2.42 k
XMSW cp testb cn vdd sg13_lv_pmos w=20u l=0.13u ng=4    ; 240 ohm, part of the tapped resistance
XRBN cn  dn vss rppd w=1u l=9.07u b=0                   ; 2.42 k
XRAN dn inn vss rppd w=1u l=5.34u b=0                   ; 1.46 k

* --------------------------------------------------------------------
* Shared rectifier bias
* --------------------------------------------------------------------
XMVS vt testb vdd vdd sg13_lv_pmos w=2u l=0.3u          ; header, off in normal mode
XRVT vt  vcm vss rppd w=0.5u l=43u b=0                  ; 22.5 k
XRVB vcm vss vss rppd w=0.5u l=53u b=0                  ; 27.5 k, vcm near 0.55 vdd
XCV  vcm vss cap_cmim w=14u l=14u                       ; 0.3 pF, AC ground for the gate bias resistors, bottom plate on vss

.ends divider
