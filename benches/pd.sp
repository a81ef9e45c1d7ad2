pd: supply current in power-down, analog and logic

* =============================================================================
* pd.sp    supply current with every bias off and the logic idle
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp
.include $ROOT/build/logic/maulband_trim.spice

* supply, with a 0 V probe on the logic's share
Vdd    vdd   0         {vdd}
Vlogic vdd   vdd_logic 0

* inputs held at the DAC common mode
Vsp    sp    0 0.8
Vsn    sn    0 0.8
Xlegs  sp sn inp inn dac_legs

* power-down and normal mode
Ven    en_s  0 0
Vtest  t_s   0 0
Xen    en_s  en    logic_pin
Xtest  t_s   test  logic_pin

* logic idle, clock stopped low
* The reset is held through the operating point and released at 20 ns, so
* the flip-flops start from a defined state and then load code 6.
Vrst   rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
Vlow   lo_s  0 0
Xrst   rst_s rst_n    logic_pin
Xclk   lo_s  clk      logic_pin
Xstart lo_s  start    logic_pin
Xldpin lo_s  load     logic_pin
Xcin0  lo_s  code_in0 logic_pin
Xcin1  lo_s  code_in1 logic_pin
Xcin2  lo_s  code_in2 logic_pin
Xcin3  lo_s  code_in3 logic_pin

* filter and logic, cmp and the code joined as on the chip
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xtrim  vdd_logic 0 clk cmp code_in0 code_in1 code_in2 code_in3 load rst_n start test
+      cap0 cap1 cap2 cap3 done range_high range_low maulband_trim
Xload  outp outn mixer_load

* The operating point is the power-down state, so a long maximum step is
* enough after the reset edge and keeps the run short.
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vlogic) v(cap0) v(cap1) v(cap2) v(cap3)
tran 1n 5u 0 100n
wrdata pd.txt i(vdd) i(vlogic) v(cap0) v(cap1) v(cap2) v(cap3)
.endc
.end
