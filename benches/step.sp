step: 20 mV differential input step at code 0

* =============================================================================
* step.sp    small-signal step response, code 0
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* 20 mV differential step at 300 ns, 100 ps edge
Vsp    sp    0 pwl(0 0.8 300n 0.8 300.1n 0.81)
Vsn    sn    0 pwl(0 0.8 300n 0.8 300.1n 0.79)
Xlegs  sp sn inp inn dac_legs

* logic: enabled after 20 ns, normal mode, code 0
Ven    en_s  0 pwl(0 0 20n 0 20.1n {vdd})
Vtest  t_s   0 0
Vhigh  hi_s  0 {vdd}
Vlow   lo_s  0 0
Xen    en_s en    logic_pin
Xtest  t_s  test  logic_pin
Xc0    lo_s cap0  logic_pin
Xc1    lo_s cap1  logic_pin
Xc2    lo_s cap2  logic_pin
Xc3    lo_s cap3  logic_pin
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.05n 500n 0 0.05n
wrdata step.txt v(outp) v(outn)
.endc
.end
