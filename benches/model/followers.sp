Follower and switch parameters for the model
.include fixture.spice

* Followers swept with sense held at vref, drains into the mirrors
vsense sense 0 {vdd/2}
vgate gate sense 0
vmn dp dp_follower 0
vmp dn_follower dn 0
cw_sense sense 0 15f
xfollower vdd 0 vref gate sense we dp_follower dn_follower vdd vbn vbp bias_en follower

* S_WE and R_iso, connect high, 100 nA sourced and sunk
iwe_source we_source 0 100n
xsource_path vdd 0 vref vref vref we_source vref vref vdd vbn vbp bias_en follower
iwe_sink 0 we_sink 100n
xsink_path vdd 0 vref vref vref we_sink vref vref vdd vbn vbp bias_en follower

* S_PRE, connect low, 10 nA into sense
ipre 0 pre_sense 10n
xpre_path vdd 0 vref pre_sense pre_sense pre_we pre_sense pre_sense 0 vbn vbp bias_en follower

.control
set wr_singlescale
set wr_vecnames

* Print the switch resistances
op
let riso_source_ohm = (v(vref) - v(xsource_path.weside))/100n
let riso_sink_ohm = (v(xsink_path.weside) - v(vref))/100n
let ron_source_ohm = (v(xsource_path.weside) - v(we_source))/100n
let ron_sink_ohm = (v(we_sink) - v(xsink_path.weside))/100n
let rpre_ohm = (v(pre_sense) - v(vref))/10n
print riso_source_ohm
print riso_sink_ohm
print ron_source_ohm
print ron_sink_ohm
print rpre_ohm

* Sweep the gate against sense
* The OTA drives gate_p, and gate_n sits above it by the class-AB stack's voltage, from about
* 0.15 V at ff_hot to 0.6 V at ss_cold. The sweep starts low enough for Mn to reach 10 pA at
* every corner.
save i(vmn) i(vmp)
dc vgate -1.1 0.75 10m
wrdata followers.dat i(vmn) i(vmp)
.endc
