Conveyor output offset at zero cell current
.include fixture.spice
.param iin=0

* Tolerances for a figure of a few pA
* The default abstol of 1 pA let the offset move by 3.6 pA with the stop time alone, and these
* values hold it to 0.05 pA.
.options abstol=1e-15 chgtol=1e-17

.include top_drive.spice

* Settle 2 ms, then average eight periods
* With no Faradaic path, Cdl settles after the connection only through the followers'
* subthreshold current. At ss_cold that leaves 12 pA on the electrode over the averaged periods
* and still 8 pA after 5 ms, so longer settling buys little and the post script prints the
* electrode current beside the offset.
.control
set wr_singlescale
set wr_vecnames

* Print times to 12 digits
* At 9 digits, two steps of reltol 1e-4 can print the same time, which the measurement refuses.
set numdgt=12
save v(xdut.xtop.swap) vsense_in#branch vsense_out#branch
tran 20n 3001u 0 250n
wrdata offset.dat v(xdut.xtop.swap) i(vsense_in) i(vsense_out)
.endc
