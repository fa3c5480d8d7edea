Working-electrode supply rejection
.include fixture.spice
.param ac_supply=1

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core

* Core enables through 500 Ohm
rbias_en bias_en_source bias_en 500
rconnect connect_source connect 500
rswap swap_source swap 500

* Logic-level controls from the same supply
vbias_en bias_en_source 0 dc {vdd} ac {ac_supply}
vconnect connect_source 0 dc {vdd} ac {ac_supply}
vswap swap_source 0 0

.control
save v(we)
ac dec 10 1 100k
let rejection = -db(v(we))
let rejection_db = vecmin(rejection)
print rejection_db

* Write the curve
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
.endc
