detector trip with equal and shifted input levels
* ====================================================================
* detector.sp   detector trip and level rejection testbench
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

Vtest tsrc 0 PULSE(0 {vdd} 1n 100p 100p 1 2)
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
* The tone holds at -2 dB of aref for 300 ns while the couplings settle,
* then rises by 2 dB per microsecond to +2 dB. The span covers the
* attenuator spread, which moves the reference by about 1 dB at the corners.
* aref is the tap amplitude at tt.
.param aref=0.0184 vfcm=0.8 tramp=300n
.func gain_ramp() {pow(10, (2*min(max((time-tramp)/2u, 0), 1) - 1)/10)}
Bfp fsp 0 V = vfcm + 0.5*aref*gain_ramp()*sin(2*3.14159265*fin*time)
Bfn fsn 0 V = vfcm - 0.5*aref*gain_ramp()*sin(2*3.14159265*fin*time)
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
save v(fp) v(fn) v(dp) v(dn) v(outr) v(outf) v(cmp)

tran 100p 2.3u 0 50p
linearize
let fd = v(fp) - v(fn)
let rd = v(dp) - v(dn)
let outr = v(outr)
let outf = v(outf)
let cmp = v(cmp)
wrdata detector_equal.txt fd rd outr outf cmp

alterparam vfcm=0.75
reset
tran 100p 2.3u 0 50p
linearize
let fd = v(fp) - v(fn)
let rd = v(dp) - v(dn)
let outr = v(outr)
let outf = v(outf)
let cmp = v(cmp)
wrdata detector_shift.txt fd rd outr outf cmp

.endc
.end
