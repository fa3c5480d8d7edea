Conveyor gain over whole swap periods
.include fixture.spice
.include top_drive.spice

* Settling at low current
* Below 5 nA the loop gain is low and the idle mirror settles slowly, so 2 ms
* more run ahead of the eight averaged periods. The binding rows' timing is unchanged.
.param settle={abs(iin) < 5e-9 ? 2m : 0}
.tran 20n {1001u + settle} 0 250n

.control
set wr_singlescale
set wr_vecnames

* Print times to 12 digits
* At 9 digits, two steps of reltol 1e-4 can print the same time, which the measurement refuses.
set numdgt=12
save v(xdut.xtop.swap) vsense_in#branch vsense_out#branch
run
wrdata gain.dat v(xdut.xtop.swap) i(vsense_in) i(vsense_out)
.endc
