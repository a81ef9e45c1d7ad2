switch_drive: code lines at their real load, enable edge and a bit-3 toggle

* =============================================================================
* switch_drive.sp    code driver edges into both biquads' switches
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* DAC legs at rest
Vsp    sp    0 0.8
Vsn    sn    0 0.8
Xlegs  sp sn inp inn dac_legs

* logic: code 15, enable edge at 100 ns, bit 3 low at 400 ns and high at 600 ns
Ven    en_s  0 pwl(0 0 100n 0 100.1n {vdd})
Vb3    b3_s  0 pwl(0 {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
Vtest  t_s   0 0
Vhigh  hi_s  0 {vdd}
Xen    en_s en    logic_pin
Xtest  t_s  test  logic_pin
Xc0    hi_s cap0  logic_pin
Xc1    hi_s cap1  logic_pin
Xc2    hi_s cap2  logic_pin
Xc3    b3_s cap3  logic_pin
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.02n 800n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* wake: enable to the switch lines settled
meas tran t_wake_s3  trig v(en) val=$&half rise=1 targ v(xdut.s3)  val=$&high rise=1
meas tran t_wake_sb3 trig v(en) val=$&half rise=1 targ v(xdut.sb3) val=$&low  fall=1
meas tran t_wake_s0  trig v(en) val=$&half rise=1 targ v(xdut.s0)  val=$&high rise=1

* trim step: bit 3 off and on again
meas tran t_off_s3   trig v(cap3) val=$&half fall=1 targ v(xdut.s3)  val=$&low  fall=1
meas tran t_off_sb3  trig v(cap3) val=$&half fall=1 targ v(xdut.sb3) val=$&high rise=1
meas tran t_on_s3    trig v(cap3) val=$&half rise=1 targ v(xdut.s3)  val=$&high rise=2
meas tran t_on_sb3   trig v(cap3) val=$&half rise=1 targ v(xdut.sb3) val=$&low  fall=2

let wake_s3_ns  = 1e9 * t_wake_s3
let wake_sb3_ns = 1e9 * t_wake_sb3
let wake_s0_ns  = 1e9 * t_wake_s0
let off_s3_ns   = 1e9 * t_off_s3
let off_sb3_ns  = 1e9 * t_off_sb3
let on_s3_ns    = 1e9 * t_on_s3
let on_sb3_ns   = 1e9 * t_on_sb3

* slowest bit-3 edge
let edge_ns = wake_s3_ns
if wake_sb3_ns > edge_ns
  let edge_ns = wake_sb3_ns
end
if off_s3_ns > edge_ns
  let edge_ns = off_s3_ns
end
if off_sb3_ns > edge_ns
  let edge_ns = off_sb3_ns
end
if on_s3_ns > edge_ns
  let edge_ns = on_s3_ns
end
if on_sb3_ns > edge_ns
  let edge_ns = on_sb3_ns
end
print wake_s3_ns wake_sb3_ns wake_s0_ns off_s3_ns off_sb3_ns on_s3_ns on_sb3_ns edge_ns
.endc
.end
