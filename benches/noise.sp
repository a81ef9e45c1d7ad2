noise: integrated output noise from 1 to 250 MHz

* =============================================================================
* noise.sp    output noise density integrated over the band
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* inputs at the DAC common mode, one source as the noise input
Vsp    sp    0 dc 0.8 ac 1
Vsn    sn    0 0.8
Xlegs  sp sn inp inn dac_legs

* logic: enabled, normal mode, code 8
Ven    en_s  0 {vdd}
Vtest  t_s   0 0
Vhigh  hi_s  0 {vdd}
Vlow   lo_s  0 0
Xen    en_s en    logic_pin
Xtest  t_s  test  logic_pin
Xc0    lo_s cap0  logic_pin
Xc1    lo_s cap1  logic_pin
Xc2    lo_s cap2  logic_pin
Xc3    hi_s cap3  logic_pin
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the operating point must have the bias running, else .noise reads a dead circuit
op
let idd_ma = -1e3 * i(vdd)
echo "noise_idd_ma = $&idd_ma"
noise v(outp,outn) Vsp lin 250 1meg 250meg
setplot noise2
let total_uv = 1e6 * onoise_total
echo "out_uvrms = $&total_uv"
.endc
.end
