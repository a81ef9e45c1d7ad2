* =============================================================================
* maulband.sp    top level of the filter, instances only
* =============================================================================

.subckt maulband vdd vss inp inn outp outn en test cap0 cap1 cap2 cap3 cmp

* bias and code
Xbias   vdd vss en enb vbn vbp                         bias
Xcode   cap0 cap1 cap2 cap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 en vdd vss code_driver

* signal path
Xatten  inp inn test vdd vss                           atten
Xssfn   inp inn mp mn s0 s1 s2 s3 vbn vbp enb vdd vss  ssf_n
Xssfp   mp mn fp fn s0 s1 s2 s3 sb0 sb1 sb2 sb3 vbn vbp enb vdd vss ssf_p
Xbuffer fp fn outp outn vbn enb vdd vss                buffer

* detector
Xdiv    inp inn dp dn vcm test vdd vss                 divider
Xrref   dp dn rref vcm vbn vbp test vdd vss            rectifier
Xrout   fp fn rout vcm vbn vbp test vdd vss            rectifier
Xcmp    rref rout cmp vbn vbp test vdd vss             comparator
.ends maulband
