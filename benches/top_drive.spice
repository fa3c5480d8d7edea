* Top cell from pd and swap_clk

xdut vdd 0 vref we out ibias swap_clk pd conveyor

* Power-down request and clock through 500 Ohm
* pd is released at 0.5 us and the clock starts high, so the first edge falls at 50 us, the
* electrode is connected at the rising edge at 100 us and the swap starts at 200 us.
vpd pd_source 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pd_source pd 500
vclock clock_source 0 PULSE({vdd} 0 50u 2n 2n 49.998u 100u)
rclock clock_source swap_clk 500
