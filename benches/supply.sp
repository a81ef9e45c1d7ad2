supply: ripple on vdd to the differential and common-mode output

* =============================================================================
* supply.sp    supply rejection at 25 and 100 MHz, code 8
* =============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/cells/maulband.sp

* The logic runs from the same supply, so its high pins carry the ripple too.
Vdd    vdd   0 dc {vdd} ac 1

* quiet DAC at its common mode
Vsp    sp    0 0.8
Vsn    sn    0 0.8
Xlegs  sp sn inp inn dac_legs

* logic: enabled, normal mode, code 8
Xen    vdd   en    logic_pin
Xtest  0     test  logic_pin
Xc0    0     cap0  logic_pin
Xc1    0     cap1  logic_pin
Xc2    0     cap2  logic_pin
Xc3    vdd   cap3  logic_pin
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
op

* A matched pair has no differential output at all, so 1 nV/V keeps the
* nominal figure finite (180 dB).
ac lin 1 25meg 25meg
let supply_dm_25_db = -db(mag(v(outp) - v(outn)) + 1e-9)
let supply_cm_25_db = -db(mag(v(outp) + v(outn)) / 2)
print supply_dm_25_db supply_cm_25_db
ac lin 1 100meg 100meg
let supply_dm_100_db = -db(mag(v(outp) - v(outn)) + 1e-9)
let supply_cm_100_db = -db(mag(v(outp) + v(outn)) / 2)
print supply_dm_100_db supply_cm_100_db
.endc
.end
