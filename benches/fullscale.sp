fullscale: 0.3 Vppd output tone at 200 MHz against its small-signal gain

* =============================================================================
* fullscale.sp    large-signal gain at 0.8 of the cut-off, code 8
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* differential tone at the DAC, amplitude set after the AC run
Vsp    sp    0 dc 0.8 ac 0.5 sin(0.8 0.01 200meg)
Vsn    sn    0 dc 0.8 ac -0.5 sin(0.8 -0.01 200meg)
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
op
ac lin 1 200meg 200meg
let gain = mag(v(outp) - v(outn))
wrdata fullscale_ac.txt gain
* 0.15 V differential peak at the output, so 0.075 / gain on each leg
let leg = 0.075 / gain
let legn = -leg
alter @vsp[sin] = [ 0.8 $&leg 200meg ]
alter @vsn[sin] = [ 0.8 $&legn 200meg ]
save v(outp) v(outn) v(sp) v(sn)
tran 20p 200n 0 20p
wrdata fullscale.txt v(outp) v(outn) v(sp) v(sn)
.endc
.end
