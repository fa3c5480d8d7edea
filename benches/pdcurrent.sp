Power-down supply current
.include fixture.spice
.param iin=0

xdut vdd 0 vref we out ibias swap_clk pd conveyor

* Power-down with the clock running
vpd pd_source 0 {vdd}
rpd pd_source pd 500
vclock clock_source 0 PULSE(0 {vdd} 50u 2n 2n 49.998u 100u)
rclock clock_source swap_clk 500

* Logic share
* A second copy of the routed sequencer, in the same state on a supply of its own, gives the
* logic's share of the supply current. Its outputs carry the same wire estimates as in the
* top cell.
vlogic vdd_logic 0 {vdd}
xlogic pd swap_clk logic_connect logic_swap vdd_logic 0 sequencer
clogic_connect logic_connect 0 10f
clogic_swap logic_swap 0 10f

.control
save vsupply#branch vlogic#branch vreference#branch vsense_out#branch
tran 20n 300u 0 500n
meas tran supply_current avg i(vsupply) from=100u to=300u
meas tran logic_current avg i(vlogic) from=100u to=300u
meas tran reference_current avg i(vreference) from=100u to=300u
meas tran output_current avg i(vsense_out) from=100u to=300u

* Shares of the supply
* The reference and the ADC input come from the same supply, so what the IP draws from vref
* and from out counts as well. A current that the IP returns into either came from vdd and is
* already in the vdd share.
let vdd_na = -1e9*supply_current
let logic_na = -1e9*logic_current
let analog_na = vdd_na - logic_na
let vref_na = -1e9*reference_current
let out_na = -1e9*output_current
let vref_drawn = (vref_na + abs(vref_na))/2
let out_drawn = (out_na + abs(out_na))/2
let supply_na = vdd_na + vref_drawn + out_drawn
print analog_na logic_na vdd_na vref_na out_na supply_na
.endc
