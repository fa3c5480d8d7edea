OTA parameters for the model
.include fixture.spice

.param vo=1.0 servo=0

* OTA driving the follower gates, sense held at vref
* With servo = 1 a 1 s low-pass closes DC feedback and holds gate near vo. With servo = 0 the
* inverting input sits at vref plus vdif.
xota vdd 0 vref inn gate vbp vbnc bias_en ota
cw_gate gate 0 10f
vsense sense 0 {vdd/2}
cw_sense sense 0 15f
xfollower vdd 0 vref gate sense we dp dn vdd vbn vbp bias_en follower
rfeedback gate filtered 1G
cfeedback filtered 0 1
einn servoed 0 vol='servo*(v(filtered) - vo) + vdd/2'
vdif inn servoed dc 0 ac 0

.control
* Print the resting output with both inputs at vref
op
let rest_gate_v = v(gate)
print rest_gate_v

* Overdrive the inverting input by 20 mV each way for the output limits
* Two operating points replace a sweep, each of whose points would need gmin stepping.
alter vdif dc=-20m
op
let gate_high_v = v(gate)
print gate_high_v
alter vdif dc=20m
op
let gate_low_v = v(gate)
print gate_low_v
alter vdif dc=0

* Close the servo at vo and read the inputs
alterparam servo=1
reset
op
let servo_gate_v = v(gate)
let servo_input_v = v(inn) - v(vref)
print servo_gate_v servo_input_v

* Read gain and pole from the non-inverting input
alter vdif ac=-1
ac dec 40 1 100meg
let gain_db = vdb(gate)
meas ac a0_db find gain_db at=1
let corner_db = a0_db - 3
meas ac pole_hz when gain_db=corner_db fall=1
.endc
