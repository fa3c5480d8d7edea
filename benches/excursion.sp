Working-electrode excursion at the power-down and wake-up edges
.include fixture.spice
.param iin=0 request=50.5u

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core

* Wake-up, then power-down with the clock stopped
* Clock edges fall on multiples of 50 us. The request comes just after an edge (50.5 us) or
* just before one (99.5 us), and either way the electrode is connected at the second edge,
* 150 us. The swap runs from 250 us and stops low at 400 us, and power-down at 450 us opens
* the connection first and the bias 100 ns later.
vbias_en bias_en_source 0 PWL(0 0 {request} 0 {request + 2n} {vdd} 450.1u {vdd} 450.102u 0)
vconnect connect_source 0 PWL(0 0 150u 0 150.002u {vdd} 450u {vdd} 450.002u 0)
vswap swap_source 0 PWL(0 0 250u 0 250.002u {vdd} 300u {vdd} 300.002u 0 350u 0 350.002u {vdd} 400u {vdd} 400.002u 0)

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
