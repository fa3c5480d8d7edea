Working-electrode supply rejection
.include fixture.spice
.param ac_supply=1

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core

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
.endc
