Quiescent power at rest with the swap running
.include fixture.spice
.param iin=0

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core
vbias_en bias_en_source 0 {vdd}
vconnect connect_source 0 PWL(0 0 100u 0 100.002u {vdd})
vswap swap_source 0 PULSE(0 {vdd} 200u 2n 2n 49.998u 100u)

.control
save vsupply#branch v(vdd)
tran 20n 500u 0 500n
meas tran supply_current avg i(vsupply) from=300u to=500u
meas tran supply_volts avg v(vdd) from=300u to=500u
let quiescent_uw = -1e6*supply_current*supply_volts
print quiescent_uw
.endc
