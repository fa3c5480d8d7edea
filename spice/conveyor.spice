* Conveyor top cell

.include conveyor_core.spice
.include ../build/netlist/enable_delay.spice
.include ../build/flow/sequencer.spice

* Top cell with the OTA's reference brought out
* ota_ref is vref in the product. The wake-up bench moves it to stand for the OTA's offset.
.subckt conveyor_open vdd vss vref we out ibias swap_clk pd ota_ref
xsequencer pd swap_clk connect swap vdd vss sequencer
xdelay vdd vss pd bias_en enable_delay
xcore vdd vss vref we out ibias bias_en connect swap gate gate regp regp regn regn ota_ref
+ conveyor_core_open

* Wire estimates to the sequencer and the enable
cw_bias_en bias_en vss 30f
cw_connect connect vss 10f
cw_swap swap vss 10f
.ends

.subckt conveyor vdd vss vref we out ibias swap_clk pd
xtop vdd vss vref we out ibias swap_clk pd vref conveyor_open
.ends
