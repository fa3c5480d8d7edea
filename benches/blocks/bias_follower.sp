Bias and follower block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/bias.spice
.include ../../build/netlist/follower.spice
.param vdd=1.8
.temp 27

* gear integration, because trapezoidal ringing hides pA supply currents
.option method=gear

* supplies, one per current to be read
Vdd vdd 0 {vdd}
Vbiassup vddbias 0 {vdd}
Vplatsup vddplat 0 {vdd}
Vfolsup vddfol 0 {vdd}
Vmid mid 0 {vdd/2}

* platform reference source, 100 nA into ibias
Iplatref platgate 0 100n
Xplatdiode platgate platgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xplatsource ibias platgate vddplat vddplat sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias cell, enabled at 20 us
Venable enable_src 0 PULSE(0 {vdd} 20u 2n 2n 1 2)
Renable enable_src bias_en 500
Xbias vddbias 0 ibias bias_en vbn vbp vbnc bias

* gate loads of the OTA and mirrors, estimate
Cloadn vbn 0 1p
Cloadp vbp 0 1p
Cloadnc vbnc 0 0.2p

* unit test devices
Vnunit mid nunit 0
Xnunit nunit vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vpunit punit mid 0
Xpunit punit vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded unit test devices
Vncasc mid ncascd 0
Xncascode ncascd vbnc ncascs 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xncascsink ncascs vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower sweep, drains at the mirror headroom limits
Vsweepsense sweepsense 0 {vdd/2}
Vsweepgate sweepgate sweepsense dc 0 ac 1
Vdpsrc dpsrc 0 {vdd/2+0.15}
Vmn dpsrc sweepdp 0
Vdnsrc dnsrc 0 {vdd/2-0.15}
Vmp sweepdn dnsrc 0
Xsweep vdd 0 mid sweepgate sweepsense mid sweepdp sweepdn 0 vbn vbp bias_en follower

* S_WE and R_iso, connect high, 10 mV across
Vonsense onsense 0 {vdd/2}
Vonwe onwesrc 0 {vdd/2+10m}
Vonweamp onwesrc onwe 0
Xon vdd 0 mid onsense onsense onwe onsense onsense vdd vbn vbp bias_en follower

* S_HOLD and S_PRE, connect low, 10 mV across each
Voffsrc offsrc 0 {vdd/2+10m}
Voffwe offsrc offwe 0
Voffsense offsrc offsense 0
Xoff vdd 0 mid offsrc offsense offwe offsrc offsrc 0 vbn vbp bias_en follower

* switch edges, electrode as Rs and Cdl
* The class-AB stack stays off here, so vddfol carries the switch logic alone.
Vconnect connect_src 0 PWL(0 0 100n 0 102n {vdd} 300n {vdd} 302n 0 5u 0 5.002u {vdd})
Rconnect connect_src connect 500
Rs edgewe edgecell 1k
Cdl edgecell mid 1n
Xedge vddfol 0 mid mid mid edgewe mid mid connect 0 vddfol 0 follower

.control
set num_threads=1
define larger(x, y) (x gt y)*x + (x le y)*y
define smaller(x, y) (x lt y)*x + (x ge y)*y

* bias lines, supply and power-down current
tran 10n 150u
let half = v(vdd)[0]/2
meas tran vbn_v avg v(vbn) from=145u to=150u
meas tran vbp_v avg v(vbp) from=145u to=150u
meas tran vbnc_v avg v(vbnc) from=145u to=150u
meas tran nunit_na avg i(Vnunit) from=145u to=150u
meas tran punit_na avg i(Vpunit) from=145u to=150u
meas tran ncasc_na avg i(Vncasc) from=145u to=150u
meas tran nsink_vds avg v(ncascs) from=145u to=150u
meas tran bias_cell_ua avg i(Vbiassup) from=145u to=150u
meas tran ibias_na avg i(Vplatsup) from=145u to=150u
meas tran pd_cell_pa avg i(Vbiassup) from=15u to=19.9u
meas tran pd_platform_pa avg i(Vplatsup) from=15u to=19.9u
meas tran pd_ibias_v find v(ibias) at=19.9u
meas tran pd_vbn_v find v(vbn) at=19.9u
meas tran pd_vbp_v find v(vbp) at=19.9u
meas tran pd_vbnc_v find v(vbnc) at=19.9u
let vbnc_over_vbn = vbnc_v - vbn_v
let nunit_na = nunit_na*1e9
let punit_na = punit_na*1e9
let ncasc_na = ncasc_na*1e9
let ibias_na = -ibias_na*1e9
let bias_cell_ua = -bias_cell_ua*1e6
let bias_total_ua = bias_cell_ua + ibias_na*1e-3
let pd_cell_pa = -pd_cell_pa*1e12
let pd_platform_pa = -pd_platform_pa*1e12
let pd_total_pa = pd_cell_pa + pd_platform_pa
print vbn_v vbp_v vbnc_v vbnc_over_vbn
print nunit_na punit_na ncasc_na nsink_vds
print ibias_na bias_cell_ua bias_total_ua
print pd_cell_pa pd_platform_pa pd_total_pa pd_ibias_v pd_vbn_v pd_vbp_v pd_vbnc_v

* settling to 1 mV after bias_en rises at 20 us
let vbn_band = vbn_v - 1m
let vbnc_band = vbnc_v - 1m
let vbp_band = vbp_v + 1m
meas tran vbn_cross when v(vbn)=$&vbn_band cross=last
meas tran vbnc_cross when v(vbnc)=$&vbnc_band cross=last
meas tran vbp_cross when v(vbp)=$&vbp_band cross=last
let vbn_settle_us = (vbn_cross - 20u)*1e6
let vbnc_settle_us = (vbnc_cross - 20u)*1e6
let vbp_settle_us = (vbp_cross - 20u)*1e6
let bias_settle_us = larger(larger(vbn_settle_us, vbnc_settle_us), vbp_settle_us)
print vbn_settle_us vbnc_settle_us vbp_settle_us bias_settle_us

* follower logic leakage, connect low then high
meas tran fol_static_low_pa avg i(Vfolsup) from=3u to=4.9u
meas tran fol_static_high_pa avg i(Vfolsup) from=8u to=9.9u
let fol_static_low_pa = -fol_static_low_pa*1e12
let fol_static_high_pa = -fol_static_high_pa*1e12
print fol_static_low_pa fol_static_high_pa

* switch order, counted from the last device of a switch that closes
tran 1p 500n 0 5p
let half = v(vdd)[0]/2
meas tran wen_on when v(xedge.we_on)=$&half rise=1
meas tran wep_on when v(xedge.we_off)=$&half fall=1
meas tran holdn_off when v(xedge.hold_on)=$&half fall=1
meas tran holdp_off when v(xedge.hold_off)=$&half rise=1
meas tran holdn_on when v(xedge.hold_on)=$&half rise=1
meas tran holdp_on when v(xedge.hold_off)=$&half fall=1
meas tran wen_off when v(xedge.we_on)=$&half fall=1
meas tran wep_off when v(xedge.we_off)=$&half rise=1
meas tran connect_rise when v(connect)=$&half rise=1
meas tran connect_fall when v(connect)=$&half fall=1
let we_closed = larger(wen_on, wep_on)
let hold_opening = smaller(holdn_off, holdp_off)
let hold_closed = larger(holdn_on, holdp_on)
let we_opening = smaller(wen_off, wep_off)
let overlap_rise_ns = (hold_opening - we_closed)*1e9
let overlap_fall_ns = (we_opening - hold_closed)*1e9
let we_close_delay_ns = (we_closed - connect_rise)*1e9
let hold_close_delay_ns = (hold_closed - connect_fall)*1e9
print we_close_delay_ns overlap_rise_ns hold_close_delay_ns overlap_fall_ns

* full-swing order, 90 % closed against 10 % opened
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran wen_on_full when v(xedge.we_on)=$&high rise=1
meas tran wep_on_full when v(xedge.we_off)=$&low fall=1
meas tran holdn_off_start when v(xedge.hold_on)=$&high fall=1
meas tran holdp_off_start when v(xedge.hold_off)=$&low rise=1
meas tran holdn_on_full when v(xedge.hold_on)=$&high rise=1
meas tran holdp_on_full when v(xedge.hold_off)=$&low fall=1
meas tran wen_off_start when v(xedge.we_on)=$&high fall=1
meas tran wep_off_start when v(xedge.we_off)=$&low rise=1
meas tran wen_off_full when v(xedge.we_on)=$&low fall=1
meas tran wep_off_full when v(xedge.we_off)=$&high rise=1
let margin_rise_ns = (smaller(holdn_off_start, holdp_off_start) - larger(wen_on_full, wep_on_full))*1e9
let margin_fall_ns = (smaller(wen_off_start, wep_off_start) - larger(holdn_on_full, holdp_on_full))*1e9
* S_WE must be fully open well before the bias is switched off, 100 ns after connect falls
let we_open_delay_ns = (larger(wen_off_full, wep_off_full) - connect_fall)*1e9
print margin_rise_ns margin_fall_ns we_open_delay_ns

* electrode excursion at the switch edges
meas tran edge_highest max v(edgewe) from=90n to=500n
meas tran edge_lowest min v(edgewe) from=90n to=500n
let edge_high_mv = (edge_highest - half)*1e3
let edge_low_mv = (edge_lowest - half)*1e3
print edge_high_mv edge_low_mv

* switch resistances at mid-supply
op
let riso_kohm = v(xon.weside, onsense)/i(Vonweamp)*1e-3
let ron_we_kohm = v(onwe, xon.weside)/i(Vonweamp)*1e-3
let ron_hold_kohm = 10m/i(Voffwe)*1e-3
let rpre_kohm = 10m/i(Voffsense)*1e-3
* Rs is 1 kOhm and Cdl 1 nF, so the sum in kOhm reads as tau in us
let tau_us = riso_kohm + ron_we_kohm + 1
print riso_kohm ron_we_kohm tau_us ron_hold_kohm rpre_kohm

* follower gate voltages, crossover current and gate capacitance
* Enable the bias for the sweep, because the class-AB stack sets gate_n from it.
let supply = v(vdd)
alter Venable dc = $&supply
dc Vsweepgate -1 1 0.5m
let half = v(vdd)[0]/2
let vgsx = v(sweepgate) - v(sweepsense)
let vsgx = v(sweepsense) - v(sweepgate)
meas dc vgs_mn find vgsx when i(Vmn)=350n
meas dc vsg_mp find vsgx when i(Vmp)=350n
meas dc iq_cross find i(Vmn) when i(Vmn)=i(Vmp)
let iq_cross_pa = iq_cross*1e12
let mn_gate_margin_mv = (v(vdd)[0] - 0.2 - (half + 3.5m + vgs_mn))*1e3
let mp_gate_margin_mv = (half - 3.5m - vsg_mp - 0.2)*1e3
print vgs_mn vsg_mp mn_gate_margin_mv mp_gate_margin_mv iq_cross_pa
alter Vsweepgate dc = $&vgs_mn
ac lin 1 10k 10k
let gate_cap_ff = abs(imag(i(Vsweepgate)))/(2*pi*10k)*1e15
print gate_cap_ff
.endc
.end
