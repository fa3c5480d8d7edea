Mirrors and swap driver block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/mirror_n.spice
.include ../../build/netlist/mirror_p.spice
.include ../../build/netlist/swap_driver.spice

* Change the .lib section, vdd and .temp together for the ss (1.62 V, 0 C) and ff (1.98 V, 70 C) runs.
.param vdd=1.8
.temp 27
.option abstol=1e-14 method=gear

* supplies, one per group so that each current is read alone
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vdriver vdriver 0 {vdd}
Vrestn vrestn 0 {vdd}
Vrestp vrestp 0 {vdd}

* bias lines from one N unit and one P unit
Ibn vbias vbn 100n
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp vbp 0 100n
XMbp vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* swap at 10 kHz through 500 Ohm, 2 ns edges, phase b from 50 us
Vswap swap_source 0 pulse(0 {vdd} 50u 2n 2n 49.998u 100u)
Rswap swap_source swap 500
Xdriver vdriver 0 swap na nb pa pb swap_driver

* copy slots, one mirror pair for each current and output voltage, all swapped by the one driver
Iinn_1na_0v5 vbias inn_1na_0v5 1n
Voutn_1na_0v5 outn_1na_0v5 0 0.5
Xn_1na_0v5 vdd 0 inn_1na_0v5 outn_1na_0v5 vbn vbp na nb regn_1na_0v5 regn_1na_0v5 vdd mirror_n
Iinp_1na_0v5 inp_1na_0v5 0 1n
Voutp_1na_0v5 outp_1na_0v5 0 0.5
Xp_1na_0v5 vdd 0 inp_1na_0v5 outp_1na_0v5 vbn vbp pa pb regp_1na_0v5 regp_1na_0v5 vdd mirror_p
Iinn_1na_1v1 vbias inn_1na_1v1 1n
Voutn_1na_1v1 outn_1na_1v1 0 1.1
Xn_1na_1v1 vdd 0 inn_1na_1v1 outn_1na_1v1 vbn vbp na nb regn_1na_1v1 regn_1na_1v1 vdd mirror_n
Iinp_1na_1v1 inp_1na_1v1 0 1n
Voutp_1na_1v1 outp_1na_1v1 0 1.1
Xp_1na_1v1 vdd 0 inp_1na_1v1 outp_1na_1v1 vbn vbp pa pb regp_1na_1v1 regp_1na_1v1 vdd mirror_p
Iinn_100na_0v5 vbias inn_100na_0v5 100n
Voutn_100na_0v5 outn_100na_0v5 0 0.5
Xn_100na_0v5 vdd 0 inn_100na_0v5 outn_100na_0v5 vbn vbp na nb regn_100na_0v5 regn_100na_0v5 vdd mirror_n
Iinp_100na_0v5 inp_100na_0v5 0 100n
Voutp_100na_0v5 outp_100na_0v5 0 0.5
Xp_100na_0v5 vdd 0 inp_100na_0v5 outp_100na_0v5 vbn vbp pa pb regp_100na_0v5 regp_100na_0v5 vdd mirror_p
Iinn_100na_1v1 vbias inn_100na_1v1 100n
Voutn_100na_1v1 outn_100na_1v1 0 1.1
Xn_100na_1v1 vdd 0 inn_100na_1v1 outn_100na_1v1 vbn vbp na nb regn_100na_1v1 regn_100na_1v1 vdd mirror_n
Iinp_100na_1v1 inp_100na_1v1 0 100n
Voutp_100na_1v1 outp_100na_1v1 0 1.1
Xp_100na_1v1 vdd 0 inp_100na_1v1 outp_100na_1v1 vbn vbp pa pb regp_100na_1v1 regp_100na_1v1 vdd mirror_p
Iinn_350na_0v5 vbias inn_350na_0v5 350n
Voutn_350na_0v5 outn_350na_0v5 0 0.5
Xn_350na_0v5 vdd 0 inn_350na_0v5 outn_350na_0v5 vbn vbp na nb regn_350na_0v5 regn_350na_0v5 vdd mirror_n
Iinp_350na_0v5 inp_350na_0v5 0 350n
Voutp_350na_0v5 outp_350na_0v5 0 0.5
Xp_350na_0v5 vdd 0 inp_350na_0v5 outp_350na_0v5 vbn vbp pa pb regp_350na_0v5 regp_350na_0v5 vdd mirror_p
Iinn_350na_1v1 vbias inn_350na_1v1 350n
Voutn_350na_1v1 outn_350na_1v1 0 1.1
Xn_350na_1v1 vdd 0 inn_350na_1v1 outn_350na_1v1 vbn vbp na nb regn_350na_1v1 regn_350na_1v1 vdd mirror_n
Iinp_350na_1v1 inp_350na_1v1 0 350n
Voutp_350na_1v1 outp_350na_1v1 0 1.1
Xp_350na_1v1 vdd 0 inp_350na_1v1 outp_350na_1v1 vbn vbp pa pb regp_350na_1v1 regp_350na_1v1 vdd mirror_p

* rest slots, no input current
Voutn_rest outn_rest 0 0.8
Xn_rest vrestn 0 inn_rest outn_rest vbn vbp na nb regn_rest regn_rest vdd mirror_n
Voutp_rest outp_rest 0 0.8
Xp_rest vrestp 0 inp_rest outp_rest vbn vbp pa pb regp_rest regp_rest vdd mirror_p

* loop slots in phase a, broken between reg and casc: a 1e15 Ohm resistor closes DC into the gate, the capacitor injects AC
* The resistor replaces the inductor because it stays quiet in the transient, and each slot has its own bias diodes so that the injections do not couple through vbn and vbp.
Vna_hold na_hold 0 {vdd}
Vnb_hold nb_hold 0 0
Ibn_n_10pa vbias vbn_n_10pa 100n
XMbn_n_10pa vbn_n_10pa vbn_n_10pa 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_n_10pa vbp_n_10pa 0 100n
XMbp_n_10pa vbp_n_10pa vbp_n_10pa vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_n_10pa vbias in_n_10pa 10p
Xn_10pa vbias 0 in_n_10pa out_n_10pa vbn_n_10pa vbp_n_10pa na_hold nb_hold reg_n_10pa casc_n_10pa vdd mirror_n
Vout_n_10pa out_n_10pa 0 0.5
Rbreak_n_10pa reg_n_10pa casc_n_10pa 1e15
Cinject_n_10pa inject_n_10pa casc_n_10pa 1n
Vinject_n_10pa inject_n_10pa 0 dc 0 ac 1
Ibn_p_10pa vbias vbn_p_10pa 100n
XMbn_p_10pa vbn_p_10pa vbn_p_10pa 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_p_10pa vbp_p_10pa 0 100n
XMbp_p_10pa vbp_p_10pa vbp_p_10pa vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_p_10pa in_p_10pa 0 10p
Xp_10pa vbias 0 in_p_10pa out_p_10pa vbn_p_10pa vbp_p_10pa nb_hold na_hold reg_p_10pa casc_p_10pa vdd mirror_p
Vout_p_10pa out_p_10pa 0 1.1
Rbreak_p_10pa reg_p_10pa casc_p_10pa 1e15
Cinject_p_10pa inject_p_10pa casc_p_10pa 1n
Vinject_p_10pa inject_p_10pa 0 dc 0 ac 1
Ibn_n_1na vbias vbn_n_1na 100n
XMbn_n_1na vbn_n_1na vbn_n_1na 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_n_1na vbp_n_1na 0 100n
XMbp_n_1na vbp_n_1na vbp_n_1na vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_n_1na vbias in_n_1na 1n
Xn_1na vbias 0 in_n_1na out_n_1na vbn_n_1na vbp_n_1na na_hold nb_hold reg_n_1na casc_n_1na vdd mirror_n
Vout_n_1na out_n_1na 0 0.5
Rbreak_n_1na reg_n_1na casc_n_1na 1e15
Cinject_n_1na inject_n_1na casc_n_1na 1n
Vinject_n_1na inject_n_1na 0 dc 0 ac 1
Ibn_p_1na vbias vbn_p_1na 100n
XMbn_p_1na vbn_p_1na vbn_p_1na 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_p_1na vbp_p_1na 0 100n
XMbp_p_1na vbp_p_1na vbp_p_1na vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_p_1na in_p_1na 0 1n
Xp_1na vbias 0 in_p_1na out_p_1na vbn_p_1na vbp_p_1na nb_hold na_hold reg_p_1na casc_p_1na vdd mirror_p
Vout_p_1na out_p_1na 0 1.1
Rbreak_p_1na reg_p_1na casc_p_1na 1e15
Cinject_p_1na inject_p_1na casc_p_1na 1n
Vinject_p_1na inject_p_1na 0 dc 0 ac 1
Ibn_n_100na vbias vbn_n_100na 100n
XMbn_n_100na vbn_n_100na vbn_n_100na 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_n_100na vbp_n_100na 0 100n
XMbp_n_100na vbp_n_100na vbp_n_100na vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_n_100na vbias in_n_100na 100n
Xn_100na vbias 0 in_n_100na out_n_100na vbn_n_100na vbp_n_100na na_hold nb_hold reg_n_100na casc_n_100na vdd mirror_n
Vout_n_100na out_n_100na 0 0.5
Rbreak_n_100na reg_n_100na casc_n_100na 1e15
Cinject_n_100na inject_n_100na casc_n_100na 1n
Vinject_n_100na inject_n_100na 0 dc 0 ac 1
Ibn_p_100na vbias vbn_p_100na 100n
XMbn_p_100na vbn_p_100na vbn_p_100na 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_p_100na vbp_p_100na 0 100n
XMbp_p_100na vbp_p_100na vbp_p_100na vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_p_100na in_p_100na 0 100n
Xp_100na vbias 0 in_p_100na out_p_100na vbn_p_100na vbp_p_100na nb_hold na_hold reg_p_100na casc_p_100na vdd mirror_p
Vout_p_100na out_p_100na 0 1.1
Rbreak_p_100na reg_p_100na casc_p_100na 1e15
Cinject_p_100na inject_p_100na casc_p_100na 1n
Vinject_p_100na inject_p_100na 0 dc 0 ac 1
Ibn_n_350na vbias vbn_n_350na 100n
XMbn_n_350na vbn_n_350na vbn_n_350na 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_n_350na vbp_n_350na 0 100n
XMbp_n_350na vbp_n_350na vbp_n_350na vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_n_350na vbias in_n_350na 350n
Xn_350na vbias 0 in_n_350na out_n_350na vbn_n_350na vbp_n_350na na_hold nb_hold reg_n_350na casc_n_350na vdd mirror_n
Vout_n_350na out_n_350na 0 0.5
Rbreak_n_350na reg_n_350na casc_n_350na 1e15
Cinject_n_350na inject_n_350na casc_n_350na 1n
Vinject_n_350na inject_n_350na 0 dc 0 ac 1
Ibn_p_350na vbias vbn_p_350na 100n
XMbn_p_350na vbn_p_350na vbn_p_350na 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ibp_p_350na vbp_p_350na 0 100n
XMbp_p_350na vbp_p_350na vbp_p_350na vbias vbias sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Iin_p_350na in_p_350na 0 350n
Xp_350na vbias 0 in_p_350na out_p_350na vbn_p_350na vbp_p_350na nb_hold na_hold reg_p_350na casc_p_350na vdd mirror_p
Vout_p_350na out_p_350na 0 1.1
Rbreak_p_350na reg_p_350na casc_p_350na 1e15
Cinject_p_350na inject_p_350na casc_p_350na 1n
Vinject_p_350na inject_p_350na 0 dc 0 ac 1

.control
set num_threads=1

* check the operating point
op
if v(vbn) < 0.2
  echo "error = operating point failed"
  quit 1
end
let half_supply = v(vdd)/2
set half = "$&half_supply"
echo "n_in_350na_0v5_v = $&v(inn_350na_0v5)"
echo "n_in_350na_1v1_v = $&v(inn_350na_1v1)"
echo "p_in_350na_0v5_v = $&v(inp_350na_0v5)"
echo "p_in_350na_1v1_v = $&v(inp_350na_1v1)"

* measure loop gain of each regulation loop
ac dec 20 0.01 1e9
let gain_n_10pa = -v(reg_n_10pa)/v(casc_n_10pa)
let mag_n_10pa = db(gain_n_10pa)
let phase_n_10pa = 180/pi*cph(gain_n_10pa)
meas ac phase_c_n_10pa find phase_n_10pa when mag_n_10pa=0 fall=1
meas ac cross_n_10pa when mag_n_10pa=0 fall=1
let margin_n_10pa = 180 + phase_c_n_10pa
let cross_khz_n_10pa = cross_n_10pa/1e3
echo "n_margin_10pa_deg = $&margin_n_10pa"
echo "n_crossover_10pa_khz = $&cross_khz_n_10pa"
let gain_p_10pa = -v(reg_p_10pa)/v(casc_p_10pa)
let mag_p_10pa = db(gain_p_10pa)
let phase_p_10pa = 180/pi*cph(gain_p_10pa)
meas ac phase_c_p_10pa find phase_p_10pa when mag_p_10pa=0 fall=1
meas ac cross_p_10pa when mag_p_10pa=0 fall=1
let margin_p_10pa = 180 + phase_c_p_10pa
let cross_khz_p_10pa = cross_p_10pa/1e3
echo "p_margin_10pa_deg = $&margin_p_10pa"
echo "p_crossover_10pa_khz = $&cross_khz_p_10pa"
let gain_n_1na = -v(reg_n_1na)/v(casc_n_1na)
let mag_n_1na = db(gain_n_1na)
let phase_n_1na = 180/pi*cph(gain_n_1na)
meas ac phase_c_n_1na find phase_n_1na when mag_n_1na=0 fall=1
meas ac cross_n_1na when mag_n_1na=0 fall=1
let margin_n_1na = 180 + phase_c_n_1na
let cross_khz_n_1na = cross_n_1na/1e3
echo "n_margin_1na_deg = $&margin_n_1na"
echo "n_crossover_1na_khz = $&cross_khz_n_1na"
let gain_p_1na = -v(reg_p_1na)/v(casc_p_1na)
let mag_p_1na = db(gain_p_1na)
let phase_p_1na = 180/pi*cph(gain_p_1na)
meas ac phase_c_p_1na find phase_p_1na when mag_p_1na=0 fall=1
meas ac cross_p_1na when mag_p_1na=0 fall=1
let margin_p_1na = 180 + phase_c_p_1na
let cross_khz_p_1na = cross_p_1na/1e3
echo "p_margin_1na_deg = $&margin_p_1na"
echo "p_crossover_1na_khz = $&cross_khz_p_1na"
let gain_n_100na = -v(reg_n_100na)/v(casc_n_100na)
let mag_n_100na = db(gain_n_100na)
let phase_n_100na = 180/pi*cph(gain_n_100na)
meas ac phase_c_n_100na find phase_n_100na when mag_n_100na=0 fall=1
meas ac cross_n_100na when mag_n_100na=0 fall=1
let margin_n_100na = 180 + phase_c_n_100na
let cross_khz_n_100na = cross_n_100na/1e3
echo "n_margin_100na_deg = $&margin_n_100na"
echo "n_crossover_100na_khz = $&cross_khz_n_100na"
let gain_p_100na = -v(reg_p_100na)/v(casc_p_100na)
let mag_p_100na = db(gain_p_100na)
let phase_p_100na = 180/pi*cph(gain_p_100na)
meas ac phase_c_p_100na find phase_p_100na when mag_p_100na=0 fall=1
meas ac cross_p_100na when mag_p_100na=0 fall=1
let margin_p_100na = 180 + phase_c_p_100na
let cross_khz_p_100na = cross_p_100na/1e3
echo "p_margin_100na_deg = $&margin_p_100na"
echo "p_crossover_100na_khz = $&cross_khz_p_100na"
let gain_n_350na = -v(reg_n_350na)/v(casc_n_350na)
let mag_n_350na = db(gain_n_350na)
let phase_n_350na = 180/pi*cph(gain_n_350na)
meas ac phase_c_n_350na find phase_n_350na when mag_n_350na=0 fall=1
meas ac cross_n_350na when mag_n_350na=0 fall=1
let margin_n_350na = 180 + phase_c_n_350na
let cross_khz_n_350na = cross_n_350na/1e3
echo "n_margin_350na_deg = $&margin_n_350na"
echo "n_crossover_350na_khz = $&cross_khz_n_350na"
let gain_p_350na = -v(reg_p_350na)/v(casc_p_350na)
let mag_p_350na = db(gain_p_350na)
let phase_p_350na = 180/pi*cph(gain_p_350na)
meas ac phase_c_p_350na find phase_p_350na when mag_p_350na=0 fall=1
meas ac cross_p_350na when mag_p_350na=0 fall=1
let margin_p_350na = 180 + phase_c_p_350na
let cross_khz_p_350na = cross_p_350na/1e3
echo "p_margin_350na_deg = $&margin_p_350na"
echo "p_crossover_350na_khz = $&cross_khz_p_350na"

* run two whole swap periods after 50 us in phase a
save i(voutn_1na_0v5) i(voutn_1na_1v1) i(voutn_100na_0v5) i(voutn_100na_1v1) i(voutn_350na_0v5) i(voutn_350na_1v1) i(voutp_1na_0v5) i(voutp_1na_1v1) i(voutp_100na_0v5) i(voutp_100na_1v1) i(voutp_350na_0v5) i(voutp_350na_1v1) i(vrestn) i(vrestp) i(vdriver) na nb pa pb
tran 10n 250u
meas tran b1_n_1na_0v5 avg i(voutn_1na_0v5) from=55u to=100u
meas tran a1_n_1na_0v5 avg i(voutn_1na_0v5) from=105u to=150u
meas tran b2_n_1na_0v5 avg i(voutn_1na_0v5) from=155u to=200u
meas tran a2_n_1na_0v5 avg i(voutn_1na_0v5) from=205u to=250u
meas tran w_n_1na_0v5 avg i(voutn_1na_0v5) from=50u to=250u
let ea_n_1na_0v5 = 100*(-(a1_n_1na_0v5+a2_n_1na_0v5)/2/1n-1)
let eb_n_1na_0v5 = 100*(-(b1_n_1na_0v5+b2_n_1na_0v5)/2/1n-1)
let ew_n_1na_0v5 = 100*(-w_n_1na_0v5/1n-1)
echo "n_error_1na_0v5_phase_a_pct = $&ea_n_1na_0v5"
echo "n_error_1na_0v5_phase_b_pct = $&eb_n_1na_0v5"
echo "n_error_1na_0v5_periods_pct = $&ew_n_1na_0v5"
meas tran b1_p_1na_0v5 avg i(voutp_1na_0v5) from=55u to=100u
meas tran a1_p_1na_0v5 avg i(voutp_1na_0v5) from=105u to=150u
meas tran b2_p_1na_0v5 avg i(voutp_1na_0v5) from=155u to=200u
meas tran a2_p_1na_0v5 avg i(voutp_1na_0v5) from=205u to=250u
meas tran w_p_1na_0v5 avg i(voutp_1na_0v5) from=50u to=250u
let ea_p_1na_0v5 = 100*((a1_p_1na_0v5+a2_p_1na_0v5)/2/1n-1)
let eb_p_1na_0v5 = 100*((b1_p_1na_0v5+b2_p_1na_0v5)/2/1n-1)
let ew_p_1na_0v5 = 100*(w_p_1na_0v5/1n-1)
echo "p_error_1na_0v5_phase_a_pct = $&ea_p_1na_0v5"
echo "p_error_1na_0v5_phase_b_pct = $&eb_p_1na_0v5"
echo "p_error_1na_0v5_periods_pct = $&ew_p_1na_0v5"
meas tran b1_n_1na_1v1 avg i(voutn_1na_1v1) from=55u to=100u
meas tran a1_n_1na_1v1 avg i(voutn_1na_1v1) from=105u to=150u
meas tran b2_n_1na_1v1 avg i(voutn_1na_1v1) from=155u to=200u
meas tran a2_n_1na_1v1 avg i(voutn_1na_1v1) from=205u to=250u
meas tran w_n_1na_1v1 avg i(voutn_1na_1v1) from=50u to=250u
let ea_n_1na_1v1 = 100*(-(a1_n_1na_1v1+a2_n_1na_1v1)/2/1n-1)
let eb_n_1na_1v1 = 100*(-(b1_n_1na_1v1+b2_n_1na_1v1)/2/1n-1)
let ew_n_1na_1v1 = 100*(-w_n_1na_1v1/1n-1)
echo "n_error_1na_1v1_phase_a_pct = $&ea_n_1na_1v1"
echo "n_error_1na_1v1_phase_b_pct = $&eb_n_1na_1v1"
echo "n_error_1na_1v1_periods_pct = $&ew_n_1na_1v1"
meas tran b1_p_1na_1v1 avg i(voutp_1na_1v1) from=55u to=100u
meas tran a1_p_1na_1v1 avg i(voutp_1na_1v1) from=105u to=150u
meas tran b2_p_1na_1v1 avg i(voutp_1na_1v1) from=155u to=200u
meas tran a2_p_1na_1v1 avg i(voutp_1na_1v1) from=205u to=250u
meas tran w_p_1na_1v1 avg i(voutp_1na_1v1) from=50u to=250u
let ea_p_1na_1v1 = 100*((a1_p_1na_1v1+a2_p_1na_1v1)/2/1n-1)
let eb_p_1na_1v1 = 100*((b1_p_1na_1v1+b2_p_1na_1v1)/2/1n-1)
let ew_p_1na_1v1 = 100*(w_p_1na_1v1/1n-1)
echo "p_error_1na_1v1_phase_a_pct = $&ea_p_1na_1v1"
echo "p_error_1na_1v1_phase_b_pct = $&eb_p_1na_1v1"
echo "p_error_1na_1v1_periods_pct = $&ew_p_1na_1v1"
meas tran b1_n_100na_0v5 avg i(voutn_100na_0v5) from=55u to=100u
meas tran a1_n_100na_0v5 avg i(voutn_100na_0v5) from=105u to=150u
meas tran b2_n_100na_0v5 avg i(voutn_100na_0v5) from=155u to=200u
meas tran a2_n_100na_0v5 avg i(voutn_100na_0v5) from=205u to=250u
meas tran w_n_100na_0v5 avg i(voutn_100na_0v5) from=50u to=250u
let ea_n_100na_0v5 = 100*(-(a1_n_100na_0v5+a2_n_100na_0v5)/2/100n-1)
let eb_n_100na_0v5 = 100*(-(b1_n_100na_0v5+b2_n_100na_0v5)/2/100n-1)
let ew_n_100na_0v5 = 100*(-w_n_100na_0v5/100n-1)
echo "n_error_100na_0v5_phase_a_pct = $&ea_n_100na_0v5"
echo "n_error_100na_0v5_phase_b_pct = $&eb_n_100na_0v5"
echo "n_error_100na_0v5_periods_pct = $&ew_n_100na_0v5"
meas tran b1_p_100na_0v5 avg i(voutp_100na_0v5) from=55u to=100u
meas tran a1_p_100na_0v5 avg i(voutp_100na_0v5) from=105u to=150u
meas tran b2_p_100na_0v5 avg i(voutp_100na_0v5) from=155u to=200u
meas tran a2_p_100na_0v5 avg i(voutp_100na_0v5) from=205u to=250u
meas tran w_p_100na_0v5 avg i(voutp_100na_0v5) from=50u to=250u
let ea_p_100na_0v5 = 100*((a1_p_100na_0v5+a2_p_100na_0v5)/2/100n-1)
let eb_p_100na_0v5 = 100*((b1_p_100na_0v5+b2_p_100na_0v5)/2/100n-1)
let ew_p_100na_0v5 = 100*(w_p_100na_0v5/100n-1)
echo "p_error_100na_0v5_phase_a_pct = $&ea_p_100na_0v5"
echo "p_error_100na_0v5_phase_b_pct = $&eb_p_100na_0v5"
echo "p_error_100na_0v5_periods_pct = $&ew_p_100na_0v5"
meas tran b1_n_100na_1v1 avg i(voutn_100na_1v1) from=55u to=100u
meas tran a1_n_100na_1v1 avg i(voutn_100na_1v1) from=105u to=150u
meas tran b2_n_100na_1v1 avg i(voutn_100na_1v1) from=155u to=200u
meas tran a2_n_100na_1v1 avg i(voutn_100na_1v1) from=205u to=250u
meas tran w_n_100na_1v1 avg i(voutn_100na_1v1) from=50u to=250u
let ea_n_100na_1v1 = 100*(-(a1_n_100na_1v1+a2_n_100na_1v1)/2/100n-1)
let eb_n_100na_1v1 = 100*(-(b1_n_100na_1v1+b2_n_100na_1v1)/2/100n-1)
let ew_n_100na_1v1 = 100*(-w_n_100na_1v1/100n-1)
echo "n_error_100na_1v1_phase_a_pct = $&ea_n_100na_1v1"
echo "n_error_100na_1v1_phase_b_pct = $&eb_n_100na_1v1"
echo "n_error_100na_1v1_periods_pct = $&ew_n_100na_1v1"
meas tran b1_p_100na_1v1 avg i(voutp_100na_1v1) from=55u to=100u
meas tran a1_p_100na_1v1 avg i(voutp_100na_1v1) from=105u to=150u
meas tran b2_p_100na_1v1 avg i(voutp_100na_1v1) from=155u to=200u
meas tran a2_p_100na_1v1 avg i(voutp_100na_1v1) from=205u to=250u
meas tran w_p_100na_1v1 avg i(voutp_100na_1v1) from=50u to=250u
let ea_p_100na_1v1 = 100*((a1_p_100na_1v1+a2_p_100na_1v1)/2/100n-1)
let eb_p_100na_1v1 = 100*((b1_p_100na_1v1+b2_p_100na_1v1)/2/100n-1)
let ew_p_100na_1v1 = 100*(w_p_100na_1v1/100n-1)
echo "p_error_100na_1v1_phase_a_pct = $&ea_p_100na_1v1"
echo "p_error_100na_1v1_phase_b_pct = $&eb_p_100na_1v1"
echo "p_error_100na_1v1_periods_pct = $&ew_p_100na_1v1"
meas tran b1_n_350na_0v5 avg i(voutn_350na_0v5) from=55u to=100u
meas tran a1_n_350na_0v5 avg i(voutn_350na_0v5) from=105u to=150u
meas tran b2_n_350na_0v5 avg i(voutn_350na_0v5) from=155u to=200u
meas tran a2_n_350na_0v5 avg i(voutn_350na_0v5) from=205u to=250u
meas tran w_n_350na_0v5 avg i(voutn_350na_0v5) from=50u to=250u
let ea_n_350na_0v5 = 100*(-(a1_n_350na_0v5+a2_n_350na_0v5)/2/350n-1)
let eb_n_350na_0v5 = 100*(-(b1_n_350na_0v5+b2_n_350na_0v5)/2/350n-1)
let ew_n_350na_0v5 = 100*(-w_n_350na_0v5/350n-1)
echo "n_error_350na_0v5_phase_a_pct = $&ea_n_350na_0v5"
echo "n_error_350na_0v5_phase_b_pct = $&eb_n_350na_0v5"
echo "n_error_350na_0v5_periods_pct = $&ew_n_350na_0v5"
meas tran b1_p_350na_0v5 avg i(voutp_350na_0v5) from=55u to=100u
meas tran a1_p_350na_0v5 avg i(voutp_350na_0v5) from=105u to=150u
meas tran b2_p_350na_0v5 avg i(voutp_350na_0v5) from=155u to=200u
meas tran a2_p_350na_0v5 avg i(voutp_350na_0v5) from=205u to=250u
meas tran w_p_350na_0v5 avg i(voutp_350na_0v5) from=50u to=250u
let ea_p_350na_0v5 = 100*((a1_p_350na_0v5+a2_p_350na_0v5)/2/350n-1)
let eb_p_350na_0v5 = 100*((b1_p_350na_0v5+b2_p_350na_0v5)/2/350n-1)
let ew_p_350na_0v5 = 100*(w_p_350na_0v5/350n-1)
echo "p_error_350na_0v5_phase_a_pct = $&ea_p_350na_0v5"
echo "p_error_350na_0v5_phase_b_pct = $&eb_p_350na_0v5"
echo "p_error_350na_0v5_periods_pct = $&ew_p_350na_0v5"
meas tran b1_n_350na_1v1 avg i(voutn_350na_1v1) from=55u to=100u
meas tran a1_n_350na_1v1 avg i(voutn_350na_1v1) from=105u to=150u
meas tran b2_n_350na_1v1 avg i(voutn_350na_1v1) from=155u to=200u
meas tran a2_n_350na_1v1 avg i(voutn_350na_1v1) from=205u to=250u
meas tran w_n_350na_1v1 avg i(voutn_350na_1v1) from=50u to=250u
let ea_n_350na_1v1 = 100*(-(a1_n_350na_1v1+a2_n_350na_1v1)/2/350n-1)
let eb_n_350na_1v1 = 100*(-(b1_n_350na_1v1+b2_n_350na_1v1)/2/350n-1)
let ew_n_350na_1v1 = 100*(-w_n_350na_1v1/350n-1)
echo "n_error_350na_1v1_phase_a_pct = $&ea_n_350na_1v1"
echo "n_error_350na_1v1_phase_b_pct = $&eb_n_350na_1v1"
echo "n_error_350na_1v1_periods_pct = $&ew_n_350na_1v1"
meas tran b1_p_350na_1v1 avg i(voutp_350na_1v1) from=55u to=100u
meas tran a1_p_350na_1v1 avg i(voutp_350na_1v1) from=105u to=150u
meas tran b2_p_350na_1v1 avg i(voutp_350na_1v1) from=155u to=200u
meas tran a2_p_350na_1v1 avg i(voutp_350na_1v1) from=205u to=250u
meas tran w_p_350na_1v1 avg i(voutp_350na_1v1) from=50u to=250u
let ea_p_350na_1v1 = 100*((a1_p_350na_1v1+a2_p_350na_1v1)/2/350n-1)
let eb_p_350na_1v1 = 100*((b1_p_350na_1v1+b2_p_350na_1v1)/2/350n-1)
let ew_p_350na_1v1 = 100*(w_p_350na_1v1/350n-1)
echo "p_error_350na_1v1_phase_a_pct = $&ea_p_350na_1v1"
echo "p_error_350na_1v1_phase_b_pct = $&eb_p_350na_1v1"
echo "p_error_350na_1v1_periods_pct = $&ew_p_350na_1v1"

* read the supply currents over whole periods
meas tran rest_n avg i(vrestn) from=50u to=250u
meas tran rest_p avg i(vrestp) from=50u to=250u
meas tran driver avg i(vdriver) from=50u to=250u
let rest_n_ua = -rest_n*1e6
let rest_p_ua = -rest_p*1e6
let driver_ua = -driver*1e6
echo "n_rest_supply_ua = $&rest_n_ua"
echo "p_rest_supply_ua = $&rest_p_ua"
echo "driver_supply_ua = $&driver_ua"

* measure the overlap at half supply on both swap edges
meas tran open_n_rise when v(na)=$half fall=1
meas tran close_n_rise when v(nb)=$half rise=1
let overlap_n_rise = (open_n_rise-close_n_rise)*1e9
echo "overlap_n_rise_ns = $&overlap_n_rise"
meas tran open_n_fall when v(nb)=$half fall=1
meas tran close_n_fall when v(na)=$half rise=1
let overlap_n_fall = (open_n_fall-close_n_fall)*1e9
echo "overlap_n_fall_ns = $&overlap_n_fall"
meas tran open_p_rise when v(pa)=$half rise=1
meas tran close_p_rise when v(pb)=$half fall=1
let overlap_p_rise = (open_p_rise-close_p_rise)*1e9
echo "overlap_p_rise_ns = $&overlap_p_rise"
meas tran open_p_fall when v(pb)=$half rise=1
meas tran close_p_fall when v(pa)=$half fall=1
let overlap_p_fall = (open_p_fall-close_p_fall)*1e9
echo "overlap_p_fall_ns = $&overlap_p_fall"
.endc
.end
