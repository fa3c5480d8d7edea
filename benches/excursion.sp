Working-electrode excursion at the power-down and wake-up edges
.include fixture.spice
.param iin=0 request=50.5u
.param late={request > 100u ? 100u : 0}

xdut vdd 0 vref we out ibias swap_clk pd conveyor

* Wake-up, then power-down with the clock stopped
* The clock rises at 50 us and has an edge every 50 us. The electrode is connected at the
* second edge after pd falls. With pd falling in a high phase (50.5 or 99.5 us) it is
* connected at the rising edge at 150 us and the swap runs from 250 us. The clock then stops
* low at 400 us, and pd rises at 450 us with no clock, which opens the connection at once and
* the bias about 100 ns later. In a low phase (100.5 or 149.5 us) the electrode is connected
* at the falling edge at 200 us and the swap runs from 350 us, so the clock gets one more
* pulse, stops at 500 us, and pd rises at 550 us.
vpd pd_source 0 PWL(0 {vdd} {request} {vdd} {request + 2n} 0 {450u + late} 0 {450.002u + late} {vdd})
rpd pd_source pd 500
* The last PULSE value is ngspice's pulse count, which stops the clock low after 4 or 5 pulses.
vclock clock_source 0 PULSE(0 {vdd} 50u 2n 2n 49.998u 100u {4 + late/100u})
rclock clock_source swap_clk 500

.control
save v(we) v(vref)
foreach request 50.5u 99.5u 100.5u 149.5u
  alterparam request=$request
  reset
  let stop_time = 500u
  if $request > 100u
    let stop_time = 600u
  end
  tran 20n $&stop_time 0 250n
  meas tran highest max v(we) from=1u to=$&stop_time
  meas tran lowest min v(we) from=1u to=$&stop_time
  meas tran reference avg v(vref) from=1u to=$&stop_time
  let excursion_mv = 1000*(highest - reference)
  echo "request at $request"
  print excursion_mv
  let excursion_mv = 1000*(lowest - reference)
  print excursion_mv
end
.endc
