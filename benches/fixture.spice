* Bench fixture

.include ../spice/conveyor.spice

.param iin=100n vout=0.8 rs=1k cdl=1n ac_supply=0 iref=100n
.param rct='0.1/max(abs(iin), 1e-15)' ecounter='vdd/2 - 0.1*sgn(iin)'

* Supplies
vsupply vdd 0 dc {vdd} ac {ac_supply}
vreference vref 0 {vdd/2}

* Platform bias source
* The platform's reference current has a tolerance of +-20 %, which iref sets.
* The replica diode has its own supply so that the IP's supply current counts only the
* source device, as on the chip.
vreplica vddr 0 dc {vdd} ac {ac_supply}
ireplica rgate 0 {iref}
xreplica rgate rgate vddr vddr sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource ibias rgate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Randles electrode
vsense_in we cell 0
rcell cell dl {rs} noisy=0
cdl dl counter {cdl}
rct dl counter {rct} noisy=0
vcounter counter 0 {ecounter}

* ADC input holding out
vsense_out out held 0
cadc held 0 2p
radc held hold {1k} noisy=0
vhold hold 0 {vout}

