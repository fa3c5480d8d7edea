NMOS mirror copy over whole swap periods
.include ../build/netlist/mirror_n.spice
.include ../build/netlist/swap_driver.spice

* Row values, replaced by each run's own
.param iin=-100n vout=0.8

* Supply
vsupply vdd 0 {vdd}

* Bias lines from one N unit and one P unit
ibn vdd vbn 100n
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp 0 100n
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Swap at 10 kHz through 500 Ohm, 2 ns edges
* Two periods run ahead of the eight averaged ones, after 100 us at rest.
vswap swap_source 0 PULSE(0 {vdd} 100u 2n 2n 49.998u 100u)
rswap swap_source swap 500
xdriver vdd 0 swap na nb pa pb swap_driver

* Mirror under test, its input pushed from vdd
iinput vdd feed {abs(iin)}
vsense_in feed in 0
xdut vdd 0 in out vbn vbp na nb casc casc vdd mirror_n

* ADC input holding out
vsense_out held out 0
cadc held 0 2p
radc held hold 1k
vhold hold 0 {vout}

.control
set wr_singlescale
set wr_vecnames
save v(swap) vsense_in#branch vsense_out#branch
tran 20n 1001u 0 250n
wrdata gain.dat v(swap) i(vsense_in) i(vsense_out)
.endc
.end
