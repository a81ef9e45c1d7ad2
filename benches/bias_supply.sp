bias_supply: unit currents of vbn and vbp against supply

* =============================================================================
* bias_supply.sp    unit currents of vbn and vbp against supply
* =============================================================================

.include $ROOT/cells/bias.sp

Vdd       vdd     0      {vdd}
Xbias     vdd 0 vdd enb vbn vbp bias

* section loads
* The load drains follow vdd through their sources, as in the startup bench.
Cwn       vbn     0      300f                                             ; wire estimate
XLN       nload   vbn 0 0     sg13_lv_nmos w=1100u l=0.5u ng=110
Vnload    nload   0      0.3
Cwp       vbp     0      300f                                             ; wire estimate
XLP       pload   vbp vdd vdd sg13_lv_pmos w=1200u l=0.5u ng=120
Vpload    vdd     pload  0.3

* meter units, drains fixed against their own rail
XMN       nmeter  vbn 0 0     sg13_lv_nmos w=1u    l=0.5u
Vnmeter   nmeter  0      0.35
XMP       pmeter  vbp vdd vdd sg13_lv_pmos w=4u    l=0.5u
Vpmeter   vdd     pmeter 0.45

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(Vnmeter) i(Vpmeter) v(xbias.core_r)
dc Vdd 1.08 1.32 0.12

* points 0, 1 and 2 are 1.08, 1.2 and 1.32 V
let unit_n = -i(Vnmeter)
let unit_p = -i(Vpmeter)
let core_v = v(xbias.core_r)
let points = length(unit_n)

let in_ua       = 1e6 * unit_n[1]
let in_low_pct  = 100 * (unit_n[0] / unit_n[1] - 1)
let in_high_pct = 100 * (unit_n[2] / unit_n[1] - 1)
let ip_ua       = 1e6 * unit_p[1]
let ip_low_pct  = 100 * (unit_p[0] / unit_p[1] - 1)
let ip_high_pct = 100 * (unit_p[2] / unit_p[1] - 1)
let vr_mv       = 1e3 * core_v[1]
let vr_low_pct  = 100 * (core_v[0] / core_v[1] - 1)
let vr_high_pct = 100 * (core_v[2] / core_v[1] - 1)

print points
print in_ua in_low_pct in_high_pct
print ip_ua ip_low_pct ip_high_pct
print vr_mv vr_low_pct vr_high_pct
.endc

.end
