detector_trip: trip of the detector through the filter, code 6, chirped tester tone

* =============================================================================
* detector_trip.sp    detector trip against the filter's own -3 dB level
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

Vdd    vdd   0 {vdd}

* -----------------------------------------------------------------------------
* Tester tone
* -----------------------------------------------------------------------------
* 0.3 Vppd through the DAC legs. The frequency holds at fstart while the
* couplings settle, sweeps up to fstop and back down at the same rate, so
* that the output crosses the reference once each way and the lag of the
* detector cancels in the mean of the two trips. The runs below set fstart
* and fstop 10% either side of the cut-off in test mode.
.param fstart=225e6 fstop=275e6 tsettle=200n tsweep=400n
.param rate={(fstop - fstart) / tsweep} tturn={tsettle + tsweep}
.func fchirp(t) {fstart + rate * (max(t - tsettle, 0) - 2 * max(t - tturn, 0))}
.func phase(t) {2 * pi * (fstart * t + 0.5 * rate * (pow(max(t - tsettle, 0), 2) - 2 * pow(max(t - tturn, 0), 2)))}
Bsp    sp_t  0 v = 0.8 + 0.075 * sin(phase(time))
Bsn    sn_t  0 v = 0.8 - 0.075 * sin(phase(time))
Vacp   sp    sp_t dc 0 ac 0.5
Vacn   sn    sn_t dc 0 ac -0.5
Xlegs  sp sn inp inn dac_legs

* instantaneous frequency in GHz, for the figures
Bfreq  chirp 0 v = 1e-9 * fchirp(time)

* -----------------------------------------------------------------------------
* Logic pins
* -----------------------------------------------------------------------------
* Code 6 is the code nearest 250 MHz at tt. The AC runs take normal and test
* mode, the trip transient test mode.
.param testmode=1 b0=0 b1=1 b2=1 b3=0
Ven    en_s  0 {vdd}
Vtest  t_s   0 {testmode * vdd}
Vc0    c0_s  0 {b0 * vdd}
Vc1    c1_s  0 {b1 * vdd}
Vc2    c2_s  0 {b2 * vdd}
Vc3    c3_s  0 {b3 * vdd}
Xen    en_s  en    logic_pin
Xtest  t_s   test  logic_pin
Xc0    c0_s  cap0  logic_pin
Xc1    c1_s  cap1  logic_pin
Xc2    c2_s  cap2  logic_pin
Xc3    c3_s  cap3  logic_pin

Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pins to the ssf_p outputs, normal mode
alterparam testmode=0
reset
op
ac lin 600 1meg 600meg
let h = (v(xdut.fp) - v(xdut.fn)) / (v(inp) - v(inn))
let re = real(h)
let im = imag(h)
wrdata detector_trip_normal.txt re im

* the same in test mode, and the sweep centred on its own -3 dB point,
* which mismatch in the filter moves by several percent at one code. A
* cut-off outside the AC sweep leaves test_cutoff_hz unset, and the
* alterparam lines then stop the run with an error.
alterparam testmode=1
reset
op
ac lin 600 1meg 600meg
let h = (v(xdut.fp) - v(xdut.fn)) / (v(inp) - v(inn))
let re = real(h)
let im = imag(h)
wrdata detector_trip_test.txt re im
let level = db(h) - db(h[0])
meas ac test_cutoff_hz when level=-3 fall=1
let low = 0.9 * test_cutoff_hz
let high = 1.1 * test_cutoff_hz
alterparam fstart = $&low
alterparam fstop = $&high
reset

* chirp
save v(inp) v(inn) v(xdut.fp) v(xdut.fn) v(cmp) v(chirp)
tran 100p 1u 0 100p
linearize
let pins = v(inp) - v(inn)
let out = v(xdut.fp) - v(xdut.fn)
let cmp = v(cmp)
let freq = v(chirp)
wrdata detector_trip.txt pins out cmp freq
.endc
.end
