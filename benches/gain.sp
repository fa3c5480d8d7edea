Conveyor gain over whole swap periods
.include fixture.spice

xdut vdd 0 vref we out ibias bias_en connect swap conveyor_core

* Sequencer's worst-case timing
* Bias is on from the start, the electrode is connected at 100 us and the swap starts at
* the next rising edge after the falling edge that follows, 200 us.
vbias_en bias_en_source 0 {vdd}
vconnect connect_source 0 PWL(0 0 100u 0 100.002u {vdd})
vswap swap_source 0 PULSE(0 {vdd} 200u 2n 2n 49.998u 100u)

* Settling at low current
* Below 5 nA the loop crosses the class-B gap and the idle mirror settles slowly, so 2 ms
* more run ahead of the eight averaged periods. The binding rows' timing is unchanged.
.param settle={abs(iin) < 5e-9 ? 2m : 0}
.tran 20n {1001u + settle} 0 250n

.control
set wr_singlescale
set wr_vecnames
save v(swap) vsense_in#branch vsense_out#branch
run
wrdata gain.dat v(swap) i(vsense_in) i(vsense_out)
.endc
