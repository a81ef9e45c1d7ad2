pd: supply current in power-down

* =============================================================================
* pd.sp    supply current with every bias off
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* inputs held at the DAC common mode
Vsp    sp    0 0.8
Vsn    sn    0 0.8
Xlegs  sp sn inp inn dac_legs

* logic: power-down, normal mode, reset code 6
Ven    en_s  0 0
Vtest  t_s   0 0
Vhigh  hi_s  0 {vdd}
Vlow   lo_s  0 0
Xen    en_s en    logic_pin
Xtest  t_s  test  logic_pin
Xc0    lo_s cap0  logic_pin
Xc1    hi_s cap1  logic_pin
Xc2    hi_s cap2  logic_pin
Xc3    lo_s cap3  logic_pin
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 10n 5u 0 20n
wrdata pd.txt i(vdd)
.endc
.end
