* Conveyor core assembly

.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/standing_source.spice
.include ../build/netlist/mirror_n.spice
.include ../build/netlist/mirror_p.spice
.include ../build/netlist/swap_driver.spice

* Core with its loops and the OTA's reference brought out
* ota_out and fol_gate close the main loop, regp/cascp and regn/cascn the mirrors' regulation
* loops. Only the loop bench leaves them apart, to inject at the breaks. ota_ref is vref, and
* the wake-up bench moves it to stand for the OTA's offset.
.subckt conveyor_core_open vdd vss vref we out ibias bias_en connect swap
+ ota_out fol_gate regp cascp regn cascn ota_ref
xbias vdd vss ibias bias_en vbn vbp vbnc bias
xota vdd vss ota_ref sense ota_out vbp vbnc bias_en ota
xfollower vdd vss vref fol_gate sense we dp dn connect vbn vbp bias_en follower
xstanding vdd vss vref dp dn vbn vbp bias_en standing_source
xmirror_p vdd vss dp out vbn vbp pa pb regp cascp bias_en mirror_p
xmirror_n vdd vss dn out vbn vbp na nb regn cascn bias_en mirror_n
xswap vdd vss swap na nb pa pb swap_driver

* Wire estimates between blocks
cw_sense sense vss 15f
cw_gate ota_out vss 10f
cw_dp dp vss 15f
cw_dn dn vss 15f
cw_out out vss 20f
cw_vbn vbn vss 30f
cw_vbp vbp vdd 30f
.ends

.subckt conveyor_core vdd vss vref we out ibias bias_en connect swap
xcore vdd vss vref we out ibias bias_en connect swap gate gate regp regp regn regn vref conveyor_core_open
.ends
