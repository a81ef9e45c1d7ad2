wake: enable edge with a 25 MHz tone, code 8

* =============================================================================
* wake.sp    wake from power-down with a tone running
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* 0.3 Vppd differential at the DAC
Vsp    sp    0 dc 0.8 sin(0.8 0.075 25meg)
Vsn    sn    0 dc 0.8 sin(0.8 -0.075 25meg)
Xlegs  sp sn inp inn dac_legs

* logic: enable edge at 100 ns, normal mode, code 8
Ven    en_s  0 pwl(0 0 100n 0 100.1n {vdd})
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
save v(outp) v(outn)
tran 0.1n 700n 0 0.1n
wrdata wake.txt v(outp) v(outn)
.endc
.end
