dc: operating point, output offset and common mode

* =============================================================================
* dc.sp    output offset and common-mode shift, code 8
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* inputs at the DAC common mode
Vsp    sp    0 0.8
Vsn    sn    0 0.8
Xlegs  sp sn inp inn dac_legs

* logic: enabled after 20 ns, normal mode, code 8
Ven    en_s  0 pwl(0 0 20n 0 20.1n {vdd})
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
save v(outp) v(outn) v(inp) v(inn) v(xdut.fp) v(xdut.fn)
tran 0.5n 600n 0 2n
wrdata dc.txt v(outp) v(outn) v(inp) v(inn) v(xdut.fp) v(xdut.fn)
.endc
.end
