Working-electrode excursion at the power-down and wake-up edges
.include fixture.spice
.param iin=0 request=50.5u

xdut vdd 0 vref we out ibias swap_clk pd conveyor

* Wake-up, then power-down with the clock stopped
* The clock rises at 50 us and has an edge every 50 us until it stops low at 400 us. pd falls
* just after an edge (50.5 us) or just before one (99.5 us), and either way the electrode is
* connected at the second edge, 150 us, and the swap runs from 250 us. pd rises at 450 us,
* with no clock, which opens the connection at once and the bias about 100 ns later.
vpd pd_source 0 PWL(0 {vdd} {request} {vdd} {request + 2n} 0 450u 0 450.002u {vdd})
rpd pd_source pd 500
vclock clock_source 0 PWL(0 0 50u 0 50.002u {vdd} 100u {vdd} 100.002u 0 150u 0 150.002u {vdd}
+ 200u {vdd} 200.002u 0 250u 0 250.002u {vdd} 300u {vdd} 300.002u 0 350u 0 350.002u {vdd}
+ 400u {vdd} 400.002u 0)
rclock clock_source swap_clk 500

.control
save v(we) v(vref)
foreach request 50.5u 99.5u
  alterparam request=$request
  reset
  tran 20n 500u 0 250n
  meas tran highest max v(we) from=1u to=500u
  meas tran lowest min v(we) from=1u to=500u
  meas tran reference avg v(vref) from=1u to=500u
  let excursion_mv = 1000*(highest - reference)
  echo "request at $request"
  print excursion_mv
  let excursion_mv = 1000*(lowest - reference)
  print excursion_mv
end
.endc
