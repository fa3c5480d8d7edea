* Model block fixture

.param vout=0.8

* Supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vdd/2}

* Platform bias source
vreplica vddr 0 {vdd}
ireplica rgate 0 100n
xreplica rgate rgate vddr vddr sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource ibias rgate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias, standing source, mirrors and swap driver as in the core
venable bias_en 0 {vdd}
xbias vdd 0 ibias bias_en vbn vbp vbnc bias
xstanding vdd 0 vref dp dn vbn vbp bias_en standing_source
xmirror_p vdd 0 dp out vbn vbp pa pb regp regp bias_en mirror_p
xmirror_n vdd 0 dn out vbn vbp na nb regn regn bias_en mirror_n
xswap vdd 0 swap na nb pa pb swap_driver

* Swap phase through 500 Ohm
* The swap is held low unless a deck sets swap_running, which runs it at 10 kHz from 100 us.
.param swap_running=0
vswap swap_source 0 dc 0 PULSE(0 {swap_running*vdd} 100u 2n 2n 49.998u 100u)
rswap swap_source swap 500

* Wire estimates of the core
cw_dp dp 0 15f
cw_dn dn 0 15f
cw_out out 0 20f
cw_vbn vbn 0 30f
cw_vbp vbp vdd 30f

* ADC input holding out
vsense_out out held 0
cadc held 0 2p
radc held hold 1k
vhold hold 0 {vout}
