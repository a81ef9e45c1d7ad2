detector: comparator input against the input level and the tone
* ====================================================================
* detector.sp   level rejection of the detector, three short runs
* ====================================================================

* --------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------
* The bias cell itself, because the detector tails add about 25 pF to
* vbn when test rises, which a weak stand-in takes microseconds to charge.
Vdd  vdd 0 {vdd}
Ven  esrc 0 {vdd}
Ren  esrc en 100
XBIAS vdd 0 en enb vbn vbp bias

* Test mode from the start, so that the operating point holds the
* detector's own bias and only the rectified tone settles.
Vtest tsrc 0 {vdd}
Rtest tsrc test 100

* --------------------------------------------------------------------
* Tester tone at the pins
* --------------------------------------------------------------------
.param fin=250e6 apin=0.3 vpcm=0.8
Bpp psp 0 V = vpcm + 0.25*apin*sin(2*3.14159265*fin*time)
Bpn psn 0 V = vpcm - 0.25*apin*sin(2*3.14159265*fin*time)
Rpp psp inp 200
Rpn psn inn 200

XATT inp inn test vdd 0 atten
XDIV inp inn dp dn vcm test vdd 0 divider
XREF dp dn outr vcm vbn vbp test vdd 0 rectifier

* --------------------------------------------------------------------
* Filter output stand-in
* --------------------------------------------------------------------
* The tone sits at the trip level (aref, the tap amplitude at tt) or
* 0.5 dB above it, at the filter output level or 50 mV below it.
.param aref=0.0184 vfcm=0.8 gain=1
Bfp fsp 0 V = vfcm + 0.5*aref*gain*sin(2*3.14159265*fin*time)
Bfn fsn 0 V = vfcm - 0.5*aref*gain*sin(2*3.14159265*fin*time)
Rfp fsp fp 200
Rfn fsn fn 200
Cfp fp 0 250f
Cfn fn 0 250f

XOUT fp fn outf vcm vbn vbp test vdd 0 rectifier
XCMP outr outf cmp vbn vbp test vdd 0 comparator
Ccmp cmp 0 10f

.options method=gear reltol=1e-4

* --------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outr) v(outf)

tran 100p 400n 0 50p
wrdata detector_equal.txt v(outr) v(outf)

alterparam vfcm=0.75
reset
tran 100p 400n 0 50p
wrdata detector_shift.txt v(outr) v(outf)

alterparam vfcm=0.8
alterparam gain=1.0592537
reset
tran 100p 400n 0 50p
wrdata detector_step.txt v(outr) v(outf)

.endc
.end
