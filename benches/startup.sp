maulband bias start-up
* =============================================================================
* startup.sp    bias settling after enable edge, pulses and ramp
* =============================================================================

.param vnload = 0.3
.param vpload = {vdd - 0.3}
.param vmeter = {vdd / 2}

* -----------------------------------------------------------------------------
* Enable edge and enable pulses
* -----------------------------------------------------------------------------
* en rises at 100 ns, then falls for 5 ns at 600, 640 and 680 ns.
Vsupply_edge  vdd_edge        0              {vdd}
Vcell_edge    vdd_edge        vdd_cell_edge  0
Ven_edge      en_source_edge  0              pwl(0 0  100n 0  100.1n {vdd}
+                                                600n {vdd}  600.1n 0  605n 0  605.1n {vdd}
+                                                640n {vdd}  640.1n 0  645n 0  645.1n {vdd}
+                                                680n {vdd}  680.1n 0  685n 0  685.1n {vdd})
Ren_edge      en_source_edge  en_edge        100
Xbias_edge    vdd_cell_edge 0 en_edge enb_edge vbn_edge vbp_edge bias

* PMOS header gates
Cenb_edge     enb_edge        0              300f

* vbn load and meter
* The meter uses 1 um fingers, like the unit that defines vbn.
Cwn_edge      vbn_edge        0              300f                             ; wire estimate
XLN_edge      nload_edge  vbn_edge 0 0 sg13_lv_nmos w=1100u l=0.5u ng=110
XMN_edge      nmeter_edge vbn_edge 0 0 sg13_lv_nmos w=100u  l=0.5u ng=100
Vnload_edge   nload_edge      0              {vnload}
Vnmeter_edge  nsource_edge    nmeter_edge    0
Vnsource_edge nsource_edge    0              {vmeter}

* vbp load and meter
Cwp_edge      vbp_edge        0              300f                             ; wire estimate
XLP_edge      pload_edge  vbp_edge vdd_edge vdd_edge sg13_lv_pmos w=1200u l=0.5u ng=120
XMP_edge      pmeter_edge vbp_edge vdd_edge vdd_edge sg13_lv_pmos w=400u  l=0.5u ng=40
Vpload_edge   pload_edge      0              {vpload}
Vpmeter_edge  pmeter_edge     psink_edge     0
Vpsink_edge   psink_edge      0              {vmeter}

* -----------------------------------------------------------------------------
* Supply ramp with en high
* -----------------------------------------------------------------------------
* The load and meter drains follow the ramp so that no junction is forward
* biased while vdd is low.
Vsupply_ramp  vdd_ramp        0              pwl(0 0  10u {vdd})
Ren_ramp      vdd_ramp        en_ramp        100
Xbias_ramp    vdd_ramp 0 en_ramp enb_ramp vbn_ramp vbp_ramp bias

Cenb_ramp     enb_ramp        0              300f

Cwn_ramp      vbn_ramp        0              300f                             ; wire estimate
XLN_ramp      nload_ramp  vbn_ramp 0 0 sg13_lv_nmos w=1100u l=0.5u ng=110
XMN_ramp      nmeter_ramp vbn_ramp 0 0 sg13_lv_nmos w=100u  l=0.5u ng=100
Vnload_ramp   nload_ramp      0              pwl(0 0  10u {vnload})
Vnmeter_ramp  nsource_ramp    nmeter_ramp    0
Vnsource_ramp nsource_ramp    0              pwl(0 0  10u {vmeter})

Cwp_ramp      vbp_ramp        0              300f                             ; wire estimate
XLP_ramp      pload_ramp  vbp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=1200u l=0.5u ng=120
XMP_ramp      pmeter_ramp vbp_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=400u  l=0.5u ng=40
Vpload_ramp   pload_ramp      0              pwl(0 0  10u {vpload})
Vpmeter_ramp  pmeter_ramp     psink_ramp     0
Vpsink_ramp   psink_ramp      0              pwl(0 0  10u {vmeter})

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.options method=gear reltol=1e-4

.control
set num_threads=1
save i(Vnmeter_edge) i(Vpmeter_edge) i(Vnmeter_ramp) i(Vpmeter_ramp)
tran 0.1n 10.5u 0 1n

let edge_n = i(Vnmeter_edge)
let edge_p = i(Vpmeter_edge)
let ramp_n = i(Vnmeter_ramp)
let ramp_p = i(Vpmeter_ramp)

set wr_singlescale
set wr_vecnames
wrdata startup.txt edge_n edge_p ramp_n ramp_p
.endc

.end
