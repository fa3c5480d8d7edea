Enable delay block bench
.include ../../build/netlist/enable_delay.spice
.param cload=150f

* Supply and power-down request
* The request rises at 1 us and falls at 2 us through 500 Ohm with 2 ns edges. cload stands
* for the enable gates of the bias, OTA, followers and mirrors and the wire to them.
vsupply vdd 0 {vdd}
vpd pd_source 0 PWL(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
rpd pd_source pd 500
cload bias_en 0 {cload}

xdut vdd 0 pd bias_en enable_delay

.control
save v(vdd) v(pd) v(bias_en)
tran 0.1n 3u

* Delays at half supply
let half = 0.5*v(vdd)[0]
meas tran request_rise when v(pd)=half rise=1
meas tran enable_fall when v(bias_en)=half fall=1
meas tran request_fall when v(pd)=half fall=1
meas tran enable_rise when v(bias_en)=half rise=1
let delay_ns = 1e9*(enable_fall - request_rise)
let release_ns = 1e9*(enable_rise - request_fall)
print delay_ns release_ns
.endc
