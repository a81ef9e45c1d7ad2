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
* k is 0.628. The trip is meant to sit 2% of cut-off above the -3 dB point,
* half a step of the codes near 250 MHz, so that the search errs by at most
* half a step either way. With the class-AB sections the gain from the pins
* to the ssf_p outputs is 0.815 at tt, and k = 0.605 put the trip 1.2% of
* cut-off early on the mean of 30 samples (detector_trip bench), so k is
* raised by 0.32 dB from there. The switch sits at the centre of the string,
* on the pin common mode, so that its resistance adds to the tapped part and
* moves k least.
XRAP inp dp vss rppd w=2u l=11.20u b=0                  ; 1.48 k, 2 um wide for matching
XRBP dp  cp vss rppd w=2u l=18.23u b=0                  ; 2.39 k
XMSW cp testb cn vdd sg13_lv_pmos w=20u l=0.13u ng=4    ; 240 ohm, part of the tapped resistance
XRBN cn  dn vss rppd w=2u l=18.23u b=0                  ; 2.39 k
XRAN dn inn vss rppd w=2u l=11.20u b=0                  ; 1.48 k

* --------------------------------------------------------------------
* Shared rectifier bias
* --------------------------------------------------------------------
XMVS vt testb vdd vdd sg13_lv_pmos w=2u l=0.3u          ; header, off in normal mode
XRVT vt  vcm vss rppd w=0.5u l=72u b=0                  ; 36.7 k
XRVB vcm vss vss rppd w=0.5u l=24u b=0                  ; 12.2 k, vcm near 0.25 vdd
XCV  vcm vss cap_cmim w=14u l=14u                       ; 0.3 pF, AC ground for the gate bias resistors, bottom plate on vss

.ends divider
