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
save vsupply#branch vlogic#branch
tran 20n 300u 0 500n
meas tran supply_current avg i(vsupply) from=100u to=300u
meas tran logic_current avg i(vlogic) from=100u to=300u
let supply_na = -1e9*supply_current
let logic_na = -1e9*logic_current
let analog_na = supply_na - logic_na
print analog_na logic_na supply_na
.endc
