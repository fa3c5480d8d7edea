Wake-up time to 1% of the final output
.include fixture.spice
.param request=50.5u offset=0

* OTA offset
* The OTA's reference input stands offset from vref by 0 and +-3 mV, three sigma of its
* input pair, to cover the gates' approach to their resting levels from either side.
xdut vdd 0 vref we out ibias swap_clk pd ota_ref conveyor_open
voffset ota_ref vref {offset}

* Power-up request in either clock phase, just after and just before an edge
* The clock rises at 50 us and has an edge every 50 us. The electrode is connected at the
* second edge after pd falls. With pd falling in a high phase (50.5 or 99.5 us) it is
* connected at the rising edge at 150 us, and the swap runs from 250 us. In a low phase
* (100.5 or 149.5 us) it is connected at the falling edge at 200 us, swap_en arms at the next
* falling edge and the swap runs from 350 us, so these runs stop 100 us later.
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
  foreach request 50.5u 99.5u 100.5u 149.5u
    alterparam request=$request
    reset
    let stop_time = 549u
    if $request > 100u
      let stop_time = 649u
    end
    tran 20n $&stop_time 0 250n
    wrdata wakeup_{$request}_{$offset}.dat v(pd) v(xdut.swap) i(vsense_out)
  end
end
.endc
