Half-period step and averaged wake-up of a mismatched part
.include fixture.spice

xdut vdd 0 vref we out ibias swap_clk pd conveyor

* Power-up request just after a rising clock edge
* The clock rises at 1 us and has an edge every 50 us. pd falls at 1.5 us, the electrode is
* connected at 101 us and the swap runs from 201 us. The one-period average has settled by
* the end of the first swap pulse at 251 us. The run stops just after the edge at 501 us, so
* the two whole periods that give the final value and the step start 50 us after that.
vpd pd_source 0 PWL(0 {vdd} 1.5u {vdd} 1.502u 0)
rpd pd_source pd 500
vclock clock_source 0 PULSE(0 {vdd} 1u 2n 2n 49.998u 100u)
rclock clock_source swap_clk 500

.control
set wr_singlescale
set wr_vecnames

* Print times to 12 digits
* At 9 digits, two steps of reltol 1e-4 can print the same time, which the measurement refuses.
set numdgt=12
save v(pd) v(xdut.xtop.swap) vsense_in#branch vsense_out#branch
tran 20n 502u 0 250n
wrdata mismatch_wakeup.dat v(pd) v(xdut.xtop.swap) i(vsense_in) i(vsense_out)
.endc
