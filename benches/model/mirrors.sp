Mirror parameters for the model
.include fixture.spice

* Followers replaced by their currents
* imn leaves the PMOS mirror's input for sense as Mn's drain current does, and imp leaves sense
* for the NMOS mirror's input as Mp's does.
imn dp vref 0
imp vref dn 0

.control
let drive_a = 100n
print drive_a

* Read phase low at rest and with each mirror driven
op
let low_rest_a = i(vsense_out)
print low_rest_a
alter imn dc = $&drive_a
op
let low_mn_a = i(vsense_out)
print low_mn_a
alter imn dc = 0
alter imp dc = $&drive_a
op
let low_mp_a = i(vsense_out)
print low_mp_a

* Read phase high the same way
let supply = v(vdd)
alter vswap dc = $&supply
alter imp dc = 0
op
let high_rest_a = i(vsense_out)
print high_rest_a
alter imn dc = $&drive_a
op
let high_mn_a = i(vsense_out)
print high_mn_a
alter imn dc = 0
alter imp dc = $&drive_a
op
let high_mp_a = i(vsense_out)
print high_mp_a
.endc
