Power-down supply current
.include fixture.spice
.param iin=0

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core

* Sequencer cells held in reset
* Three x1 kit flops and their gates, on their own supply so that the logic share can be
* printed, clocked by swap_clk and reset by pd. They drive the core's connect and swap.
vlogic vdd_logic 0 {vdd}
vpd pd_source 0 {vdd}
rpd pd_source pd 500
vclock clock_source 0 PULSE(0 {vdd} 50u 2n 2n 49.998u 100u)
rclock clock_source swap_clk 500
xreset pd 0 0 vdd_logic vdd_logic reset_n sky130_fd_sc_hd__inv_1
xrise swap_clk vdd_logic reset_n 0 0 vdd_logic vdd_logic up sky130_fd_sc_hd__dfrtp_1
xfall swap_clk vdd_logic reset_n 0 0 vdd_logic vdd_logic down sky130_fd_sc_hd__dfrtn_1
xboth up down 0 0 vdd_logic vdd_logic connect_source sky130_fd_sc_hd__and2_1
xenable swap_clk connect_source reset_n 0 0 vdd_logic vdd_logic swap_enable sky130_fd_sc_hd__dfrtn_1
xgate swap_clk swap_enable 0 0 vdd_logic vdd_logic swap_source sky130_fd_sc_hd__and2_1

* bias_en is pd inverted in the analog domain
vbias_en bias_en_source 0 0

.control
save vsupply#branch vlogic#branch
tran 20n 300u 0 500n
meas tran analog_current avg i(vsupply) from=100u to=300u
meas tran logic_current avg i(vlogic) from=100u to=300u
let analog_na = -1e9*analog_current
let logic_na = -1e9*logic_current
let supply_na = analog_na + logic_na
print analog_na logic_na supply_na
.endc
