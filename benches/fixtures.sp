* =============================================================================
* fixtures.sp    source and load around the filter in every testbench
* =============================================================================

* DAC legs, 200 ohm each, wire estimate on the pins
.subckt dac_legs sp sn inp inn
Rsp   sp  inp 200
Rsn   sn  inn 200
Cwp   inp 0   20f
Cwn   inn 0   20f
.ends dac_legs

* mixer input, 250 fF a side and 2 kohm across
.subckt mixer_load outp outn
Clp   outp 0    250f
Cln   outn 0    250f
Rl    outp outn 2k
.ends mixer_load

* logic input, 100 ohm source into the pin
.subckt logic_pin source pin
Rs    source pin 100
Cw    pin    0   10f
.ends logic_pin
