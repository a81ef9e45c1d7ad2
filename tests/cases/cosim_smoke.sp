maulband trim logic through d_cosim
* ============================================================================
* cosim_smoke.sp    Trim search run through the d_cosim library
* ============================================================================

* Run from the project root after make cosim, because the library path below
* is relative to the working directory.

.param vdd=1.2

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------

* Verilator is two-state and starts rst_n at 0, so reset acts only on a
* rising clk edge inside the low phase, not at time 0.
vsupply vdd     0 {vdd}
vclk    clk_s   0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vrst    rst_s   0 pwl(0 0 200n 0 200.1n {vdd})
vtest   test_s  0 pwl(0 0 300n 0 300.1n {vdd})
vstart  start_s 0 pwl(0 0 512n 0 512.1n {vdd} 712n {vdd} 712.1n 0)

rclk    clk_s    clk   100
rrst    rst_s    rst_n 100
rtest   test_s   test  100
rstart  start_s  start 100

* Load and code_in are held low through their own source resistance.
rload   load     0     100
rcode3  code_in3 0     100
rcode2  code_in2 0     100
rcode1  code_in1 0     100
rcode0  code_in0 0     100

* Pin loads, wire estimate
cwclk   clk   0 20f
cwrst   rst_n 0 20f
cwtest  test  0 20f
cwstart start 0 20f

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------

* Every delay is set, because the XSPICE bridges and d_cosim default to 1 ns.
.model to_logic   adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model trim_logic d_cosim    simulation="build/cosim/maulband_trim_cosim.so" delay=100p

abridge_in [clk rst_n test start load code_in3 code_in2 code_in1 code_in0]
+          [clk_d rst_n_d test_d start_d load_d code_in3_d code_in2_d code_in1_d code_in0_d]
+          to_logic

* Port order is din[9:0] then dout[6:0], from the most significant bit.
atrim [clk_d rst_n_d test_d start_d load_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d]
+     [code3_d code2_d code1_d code0_d done_d range_low_d range_high_d]
+     trim_logic

abridge_out [code3_d code2_d code1_d code0_d done_d range_low_d range_high_d]
+           [code3 code2 code1 code0 done range_low range_high]
+           to_analog

* ----------------------------------------------------------------------------
* Detector stand-in
* ----------------------------------------------------------------------------

* A binary-weighted resistor DAC of the code lines gives vdd * code / 15
* through 5.3 kohm into 2 pF. The comparator bridge trips at 0.7 vdd, which
* is code 10.5, so cmp is 1 from code 11 upwards and the search must end on
* code 11.
rdac3 code3 dac 10k
rdac2 code2 dac 20k
rdac1 code1 dac 40k
rdac0 code0 dac 80k
cdac  dac   0   2p

.model compare adc_bridge in_low={0.695*vdd} in_high={0.705*vdd} rise_delay=100p fall_delay=100p
acompare [dac] [cmp_d] compare

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 3.5u
let last = length(time) - 1
let half = v(vdd)[last] / 2
let found = 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
let finished = v(done)[last] gt half
echo "found_code = $&found"
echo "done = $&finished"
.endc

.end
