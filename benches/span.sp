span: cut-off of the first biquad alone at codes 0 and 15

* =============================================================================
* span.sp    trim span of ssf_n, driven from the DAC legs
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/code_driver.sp
.include $ROOT/cells/ssf_p.sp
.include $ROOT/cells/buffer.sp

Vdd    vdd   0 {vdd}

* DAC legs at 0.8 V common mode
Vsp    sp    0 dc 0.8 ac 0.5
Vsn    sn    0 dc 0.8 ac -0.5
Xlegs  sp sn inp inn dac_legs

* bias, enabled
Ven    en_s  0 {vdd}
Xen    en_s  en    logic_pin
Xbias  vdd 0 en enb vbn vbp bias

* code from parameters, through the code driver
.param b0=0 b1=0 b2=0 b3=0
Vc0    c0_s  0 {b0*vdd}
Vc1    c1_s  0 {b1*vdd}
Vc2    c2_s  0 {b2*vdd}
Vc3    c3_s  0 {b3*vdd}
Xc0    c0_s  cap0  logic_pin
Xc1    c1_s  cap1  logic_pin
Xc2    c2_s  cap2  logic_pin
Xc3    c3_s  cap3  logic_pin
Xcode  cap0 cap1 cap2 cap3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 en vdd 0 code_driver

* first biquad, loaded by the second and the rest of the path
Xdut   inp inn mp mn s0 s1 s2 s3 vbn vbp enb vdd 0 ssf_n
Xnext  mp mn fp fn s0 s1 s2 s3 sb0 sb1 sb2 sb3 vbn vbp enb vdd 0 ssf_p
Xbuf   fp fn outp outn vbn enb vdd 0 buffer
Xload  outp outn mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1

* code 0
op
ac dec 200 1meg 3g
let h = db((v(mp) - v(mn)) / (v(inp) - v(inn)))
let level = h[0] - 3
meas ac cutoff_code0 when h = level fall=1
set code0 = "$&cutoff_code0"

* code 15
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
op
ac dec 200 1meg 3g
let h = db((v(mp) - v(mn)) / (v(inp) - v(inn)))
let level = h[0] - 3
meas ac cutoff_code15 when h = level fall=1

let cutoff_code0_mhz = $code0 / 1e6
let cutoff_code15_mhz = cutoff_code15 / 1e6
let cutoff_ratio = $code0 / cutoff_code15
print cutoff_code0_mhz cutoff_code15_mhz cutoff_ratio
.endc
.end
