Quiescent power at rest with the swap running
.include fixture.spice
.param iin=0
.include top_drive.spice

.control
save vsupply#branch v(vdd)
tran 20n 500u 0 500n
meas tran supply_current avg i(vsupply) from=300u to=500u
meas tran supply_volts avg v(vdd) from=300u to=500u
let quiescent_uw = -1e6*supply_current*supply_volts
print quiescent_uw
.endc
