Mirror offset with the swap running
.include fixture.spice
.param swap_running=1

* Followers carry no current
imn dp vref 0
imp vref dn 0

* Average over eight whole swap periods
* The charge that the crossbar moves at each edge enters the mirrors' inputs and reaches the
* output only on average, so the offset at zero input is taken with the swap running.
.control
tran 20n 1000u 0 250n
meas tran swap_average avg i(vsense_out) from=200u to=1000u
let swap_rest_a = swap_average
print swap_rest_a
.endc
