Wake-up time to 1% of the final output
.include fixture.spice
.param request=50.5u offset=0

* OTA offset
* The OTA's reference input stands offset from vref by 0 and +-3 mV, three sigma of its
* input pair, to cover the gate's crossing of the class-B gap from either side.
xdut vdd 0 vref we out ibias bias_en connect swap gate gate regp regp regn regn ota_ref conveyor_core_open
voffset ota_ref vref {offset}

* Power-up request at the best and worst clock phase
* Clock edges fall on multiples of 50 us. The request comes just after an edge (50.5 us) or
* just before one (99.5 us); the electrode is connected at the second edge, 150 us, and the
* swap runs from 250 us.
vbias_en bias_en_source 0 PWL(0 0 {request} 0 {request + 2n} {vdd})
vconnect connect_source 0 PWL(0 0 150u 0 150.002u {vdd})
vswap swap_source 0 PULSE(0 {vdd} 250u 2n 2n 49.998u 100u)

.control
set wr_singlescale
set wr_vecnames
save v(bias_en) v(swap) vsense_out#branch
foreach offset 0 3m -3m
  alterparam offset=$offset
  foreach request 50.5u 99.5u
    alterparam request=$request
    reset
    tran 20n 549u 0 250n
    wrdata wakeup_{$request}_{$offset}.dat v(bias_en) v(swap) i(vsense_out)
  end
end
.endc
