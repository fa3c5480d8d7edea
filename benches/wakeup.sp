Wake-up time to 1% of the final output
.include fixture.spice
.param request=50.5u offset=0

* OTA offset
* The OTA's reference input stands offset from vref by 0 and +-3 mV, three sigma of its
* input pair, to cover the gate's crossing of the class-B gap from either side.
xdut vdd 0 vref we out ibias swap_clk pd ota_ref conveyor_open
voffset ota_ref vref {offset}

* Power-up request at the best and worst clock phase
* The clock rises at 50 us and has an edge every 50 us. pd falls just after an edge (50.5 us)
* or just before one (99.5 us). Either way the electrode is connected at the second edge,
* 150 us, and the swap runs from 250 us.
vpd pd_source 0 PWL(0 {vdd} {request} {vdd} {request + 2n} 0)
rpd pd_source pd 500
vclock clock_source 0 PULSE(0 {vdd} 50u 2n 2n 49.998u 100u)
rclock clock_source swap_clk 500

.control
set wr_singlescale
set wr_vecnames

* Print times to 12 digits
* At 9 digits, two steps of reltol 1e-4 can print the same time, which the measurement refuses.
set numdgt=12
save v(pd) v(xdut.swap) vsense_out#branch
foreach offset 0 3m -3m
  alterparam offset=$offset
  foreach request 50.5u 99.5u
    alterparam request=$request
    reset
    tran 20n 549u 0 250n
    wrdata wakeup_{$request}_{$offset}.dat v(pd) v(xdut.swap) i(vsense_out)
  end
end
.endc
