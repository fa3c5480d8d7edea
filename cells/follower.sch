v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB follower and electrode switches} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 120 0 0 {name=p4 lab=gate_p}
C {iopin.sym} -200 160 0 0 {name=p5 lab=sense}
C {iopin.sym} -200 200 0 0 {name=p6 lab=we}
C {iopin.sym} -200 240 0 0 {name=p7 lab=dp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=dn}
C {ipin.sym} -200 320 0 0 {name=p9 lab=connect}
C {ipin.sym} -200 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -200 400 0 0 {name=p11 lab=vbp}
C {ipin.sym} -200 440 0 0 {name=p12 lab=bias_en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mn L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=sense}
T {isolated p-well (deep n-well), body at sense; Vgs 0.52 V at 350 nA ss_cold, 1 um2 gate} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mp L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=sense}
T {own n-well at sense; Vsg 0.52 V at 350 nA ss_cold, L=0.5 cuts its ff_hot leakage eightfold} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=Riso L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=weside}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {5.5 kOhm at tt: sets the loop zero with Rs and Cdl, and tau = (R_iso + Ron + Rs) Cdl of 7.6 us at ss_cold leaves room for the gates to settle at wake-up} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=Mwen L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=weside}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=we_on}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=we}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {S_WE, LVT for overdrive at 0.81 V; TG 1.2 kOhm at ss_cold} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mwep L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=we}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=we_off}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=weside}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
T {S_WE, minimum LVT length} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=Mholdn L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=we}
C {lab_pin.sym} -20 260 0 0 {name=l21 lab=hold_on}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=vss}
T {S_HOLD, 4.5 kOhm at ss_cold, 1.6 mV at 350 nA} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=Mholdp L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l24 lab=vref}
C {lab_pin.sym} 280 260 0 0 {name=l25 lab=hold_off}
C {lab_pin.sym} 320 290 0 1 {name=l26 lab=we}
C {lab_pin.sym} 320 260 0 1 {name=l27 lab=vdd}
T {S_HOLD} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=Mpren L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l28 lab=sense}
C {lab_pin.sym} 580 260 0 0 {name=l29 lab=hold_on}
C {lab_pin.sym} 620 290 0 1 {name=l30 lab=premid}
C {lab_pin.sym} 620 260 0 1 {name=l31 lab=vss}
T {S_PRE, on resistance small against Rpre} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=Mprep L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l32 lab=premid}
C {lab_pin.sym} 880 260 0 0 {name=l33 lab=hold_off}
C {lab_pin.sym} 920 290 0 1 {name=l34 lab=sense}
C {lab_pin.sym} 920 260 0 1 {name=l35 lab=vdd}
T {S_PRE} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 260 0 0 {name=Rpre L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 230 0 1 {name=l36 lab=premid}
C {lab_pin.sym} 1200 290 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=vss}
T {300 kOhm keeps the pre-connect loop near 70 deg up to 5 mV OTA offset (1 MOhm gives 52 deg)} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mbuf1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l39 lab=connect_b}
C {lab_pin.sym} -20 520 0 0 {name=l40 lab=connect}
C {lab_pin.sym} 20 550 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l42 lab=vss}
T {input squaring} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mbuf1p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l44 lab=connect}
C {lab_pin.sym} 320 550 0 1 {name=l45 lab=connect_b}
C {lab_pin.sym} 320 520 0 1 {name=l46 lab=vdd}
T {L=0.35, the L=0.15 pfet leaks 20 nA at ff_hot} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mbuf2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l47 lab=early}
C {lab_pin.sym} 580 520 0 0 {name=l48 lab=connect_b}
C {lab_pin.sym} 620 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l50 lab=vss}
T {input squaring} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Mbuf2p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 880 520 0 0 {name=l52 lab=connect_b}
C {lab_pin.sym} 920 550 0 1 {name=l53 lab=early}
C {lab_pin.sym} 920 520 0 1 {name=l54 lab=vdd}
T {input squaring} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Mdel1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l55 lab=delay1_sink}
C {lab_pin.sym} 1180 520 0 0 {name=l56 lab=early}
C {lab_pin.sym} 1220 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l58 lab=vss}
T {rise delay, switch} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mdel1starve L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l59 lab=delay1}
C {lab_pin.sym} -20 780 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=delay1_sink}
C {lab_pin.sym} 20 780 0 1 {name=l62 lab=vss}
T {9 uA at tt, with Mdel1cap delays late rising by 44 ns, so S_HOLD opens at least 13 ns after S_WE is fully closed} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=Mdel1p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=l64 lab=early}
C {lab_pin.sym} 320 810 0 1 {name=l65 lab=delay1}
C {lab_pin.sym} 320 780 0 1 {name=l66 lab=vdd}
T {delay1 rises at once} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Mdel1cap L=11 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 580 780 0 0 {name=l68 lab=delay1}
C {lab_pin.sym} 620 810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l70 lab=vss}
T {0.37 pF gate load, tracks the switch gate ramps} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Mdel2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l71 lab=delay2}
C {lab_pin.sym} 880 780 0 0 {name=l72 lab=delay1}
C {lab_pin.sym} 920 810 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l74 lab=vss}
T {squaring} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=Mdel2p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 780 0 0 {name=l76 lab=delay1}
C {lab_pin.sym} 1220 810 0 1 {name=l77 lab=delay2}
C {lab_pin.sym} 1220 780 0 1 {name=l78 lab=vdd}
T {squaring} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mdel3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l79 lab=delay3}
C {lab_pin.sym} -20 1040 0 0 {name=l80 lab=delay2}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l82 lab=vss}
T {delay3 falls at once} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=Mdel3p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 280 1040 0 0 {name=l84 lab=delay2}
C {lab_pin.sym} 320 1070 0 1 {name=l85 lab=delay3_source}
C {lab_pin.sym} 320 1040 0 1 {name=l86 lab=vdd}
T {fall delay, switch} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=Mdel3starve L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l87 lab=delay3_source}
C {lab_pin.sym} 580 1040 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 620 1070 0 1 {name=l89 lab=delay3}
C {lab_pin.sym} 620 1040 0 1 {name=l90 lab=vdd}
T {7.5 uA at tt, with Mdel3cap delays late falling by 25 ns, so S_WE opens at least 10 ns after S_HOLD is fully closed} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=Mdel3cap L=5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 880 1040 0 0 {name=l92 lab=delay3}
C {lab_pin.sym} 920 1070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=l94 lab=vdd}
T {0.17 pF gate load} 940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=Mdel4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l95 lab=late}
C {lab_pin.sym} 1180 1040 0 0 {name=l96 lab=delay3}
C {lab_pin.sym} 1220 1070 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l98 lab=vss}
T {squaring} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mdel4p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l100 lab=delay3}
C {lab_pin.sym} 20 1330 0 1 {name=l101 lab=late}
C {lab_pin.sym} 20 1300 0 1 {name=l102 lab=vdd}
T {squaring} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mnor1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l103 lab=we_open}
C {lab_pin.sym} 280 1300 0 0 {name=l104 lab=early}
C {lab_pin.sym} 320 1330 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l106 lab=vss}
T {NOR, S_WE closed while either input is high} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mnor2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l107 lab=we_open}
C {lab_pin.sym} 580 1300 0 0 {name=l108 lab=late}
C {lab_pin.sym} 620 1330 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l110 lab=vss}
T {NOR} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=Mnor1p L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l112 lab=early}
C {lab_pin.sym} 920 1330 0 1 {name=l113 lab=normid}
C {lab_pin.sym} 920 1300 0 1 {name=l114 lab=vdd}
T {NOR, series pair doubled} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=Mnor2p L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l115 lab=normid}
C {lab_pin.sym} 1180 1300 0 0 {name=l116 lab=late}
C {lab_pin.sym} 1220 1330 0 1 {name=l117 lab=we_open}
C {lab_pin.sym} 1220 1300 0 1 {name=l118 lab=vdd}
T {NOR} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mweinvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=we_close}
C {lab_pin.sym} -20 1560 0 0 {name=l120 lab=we_open}
C {lab_pin.sym} 20 1590 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l122 lab=vss}
T {complement, so both S_WE gates ramp together} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=Mweinvp L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 280 1560 0 0 {name=l124 lab=we_open}
C {lab_pin.sym} 320 1590 0 1 {name=l125 lab=we_close}
C {lab_pin.sym} 320 1560 0 1 {name=l126 lab=vdd}
T {complement} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=Mweondrvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l127 lab=we_on_sink}
C {lab_pin.sym} 580 1560 0 0 {name=l128 lab=we_open}
C {lab_pin.sym} 620 1590 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 1560 0 1 {name=l130 lab=vss}
T {S_WE n gate driver, switch} 640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=Mweonstarven L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l131 lab=we_on}
C {lab_pin.sym} 880 1560 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 920 1590 0 1 {name=l133 lab=we_on_sink}
C {lab_pin.sym} 920 1560 0 1 {name=l134 lab=vss}
T {17 uA at tt into 0.15 pF, 0.1 V/ns. Placed at the output, with L=3 its channel charge kicks we_on by only 20 mV} 940 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=Mweondrvp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l136 lab=we_open}
C {lab_pin.sym} 1220 1590 0 1 {name=l137 lab=we_on_source}
C {lab_pin.sym} 1220 1560 0 1 {name=l138 lab=vdd}
T {S_WE n gate driver, switch} 1240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Mweonstarvep L=0.75 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l139 lab=we_on_source}
C {lab_pin.sym} -20 1820 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 20 1850 0 1 {name=l141 lab=we_on}
C {lab_pin.sym} 20 1820 0 1 {name=l142 lab=vdd}
T {15 uA at tt, 0.1 V/ns} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=Mweoncap L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 280 1820 0 0 {name=l144 lab=we_on}
C {lab_pin.sym} 320 1850 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 320 1820 0 1 {name=l146 lab=vss}
T {0.13 pF, slows we_on to 20 ns edges, so the S_WE gate charge reaches we as well under 1 uA} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=Mweoffdrvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l147 lab=we_off_sink}
C {lab_pin.sym} 580 1820 0 0 {name=l148 lab=we_close}
C {lab_pin.sym} 620 1850 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 620 1820 0 1 {name=l150 lab=vss}
T {S_WE p gate driver, switch} 640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=Mweoffstarven L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l151 lab=we_off}
C {lab_pin.sym} 880 1820 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 920 1850 0 1 {name=l153 lab=we_off_sink}
C {lab_pin.sym} 920 1820 0 1 {name=l154 lab=vss}
T {17 uA at tt into 0.16 pF, 0.1 V/ns} 940 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1820 0 0 {name=Mweoffdrvp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1180 1820 0 0 {name=l156 lab=we_close}
C {lab_pin.sym} 1220 1850 0 1 {name=l157 lab=we_off_source}
C {lab_pin.sym} 1220 1820 0 1 {name=l158 lab=vdd}
T {S_WE p gate driver, switch} 1240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=Mweoffstarvep L=0.75 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l159 lab=we_off_source}
C {lab_pin.sym} -20 2080 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 20 2110 0 1 {name=l161 lab=we_off}
C {lab_pin.sym} 20 2080 0 1 {name=l162 lab=vdd}
T {15 uA at tt, 0.1 V/ns; short L keeps its channel kick on we_off small} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=Mweoffcap L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 280 2080 0 0 {name=l164 lab=we_off}
C {lab_pin.sym} 320 2110 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 320 2080 0 1 {name=l166 lab=vdd}
T {0.13 pF, inverted while the S_WE pfet conducts} 340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=Mnand1n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2050 0 1 {name=l167 lab=hold_close}
C {lab_pin.sym} 580 2080 0 0 {name=l168 lab=early}
C {lab_pin.sym} 620 2110 0 1 {name=l169 lab=nandmid}
C {lab_pin.sym} 620 2080 0 1 {name=l170 lab=vss}
T {NAND, S_HOLD and S_PRE closed unless both inputs are high} 640 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=Mnand2n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=l171 lab=nandmid}
C {lab_pin.sym} 880 2080 0 0 {name=l172 lab=late}
C {lab_pin.sym} 920 2110 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 920 2080 0 1 {name=l174 lab=vss}
T {NAND, series pair doubled} 940 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=Mnand1p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l176 lab=early}
C {lab_pin.sym} 1220 2110 0 1 {name=l177 lab=hold_close}
C {lab_pin.sym} 1220 2080 0 1 {name=l178 lab=vdd}
T {NAND} 1240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=Mnand2p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l180 lab=late}
C {lab_pin.sym} 20 2370 0 1 {name=l181 lab=hold_close}
C {lab_pin.sym} 20 2340 0 1 {name=l182 lab=vdd}
T {NAND} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=Mholdinvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l183 lab=hold_open}
C {lab_pin.sym} 280 2340 0 0 {name=l184 lab=hold_close}
C {lab_pin.sym} 320 2370 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 320 2340 0 1 {name=l186 lab=vss}
T {complement, so both S_HOLD gates ramp together} 340 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=Mholdinvp L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2310 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 580 2340 0 0 {name=l188 lab=hold_close}
C {lab_pin.sym} 620 2370 0 1 {name=l189 lab=hold_open}
C {lab_pin.sym} 620 2340 0 1 {name=l190 lab=vdd}
T {complement} 640 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=Mholdondrvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2310 0 1 {name=l191 lab=hold_on_sink}
C {lab_pin.sym} 880 2340 0 0 {name=l192 lab=hold_open}
C {lab_pin.sym} 920 2370 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 920 2340 0 1 {name=l194 lab=vss}
T {S_HOLD and S_PRE n gate driver, switch} 940 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2340 0 0 {name=Mholdonstarven L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l195 lab=hold_on}
C {lab_pin.sym} 1180 2340 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 1220 2370 0 1 {name=l197 lab=hold_on_sink}
C {lab_pin.sym} 1220 2340 0 1 {name=l198 lab=vss}
T {34 uA at tt into 80 fF, 0.4 V/ns for the smaller S_HOLD; L=1.5 keeps its channel kick small} 1240 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mholdondrvp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l200 lab=hold_open}
C {lab_pin.sym} 20 2630 0 1 {name=l201 lab=hold_on_source}
C {lab_pin.sym} 20 2600 0 1 {name=l202 lab=vdd}
T {S_HOLD and S_PRE n gate driver, switch} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=Mholdonstarvep L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l203 lab=hold_on_source}
C {lab_pin.sym} 280 2600 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 320 2630 0 1 {name=l205 lab=hold_on}
C {lab_pin.sym} 320 2600 0 1 {name=l206 lab=vdd}
T {22 uA at tt, 0.3 V/ns} 340 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=Mholdoncap L=3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 580 2600 0 0 {name=l208 lab=hold_on}
C {lab_pin.sym} 620 2630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l210 lab=vss}
T {75 fF, sets the hold_on edges (10 ns)} 640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=Mholdoffdrvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l211 lab=hold_off_sink}
C {lab_pin.sym} 880 2600 0 0 {name=l212 lab=hold_close}
C {lab_pin.sym} 920 2630 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 920 2600 0 1 {name=l214 lab=vss}
T {S_HOLD and S_PRE p gate driver, switch} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=Mholdoffstarven L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l215 lab=hold_off}
C {lab_pin.sym} 1180 2600 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1220 2630 0 1 {name=l217 lab=hold_off_sink}
C {lab_pin.sym} 1220 2600 0 1 {name=l218 lab=vss}
T {17 uA at tt into 50 fF, 0.3 V/ns} 1240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=Mholdoffdrvp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l220 lab=hold_close}
C {lab_pin.sym} 20 2890 0 1 {name=l221 lab=hold_off_source}
C {lab_pin.sym} 20 2860 0 1 {name=l222 lab=vdd}
T {S_HOLD and S_PRE p gate driver, switch} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2860 0 0 {name=Mholdoffstarvep L=0.75 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l223 lab=hold_off_source}
C {lab_pin.sym} 280 2860 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 320 2890 0 1 {name=l225 lab=hold_off}
C {lab_pin.sym} 320 2860 0 1 {name=l226 lab=vdd}
T {15 uA at tt, 0.3 V/ns} 340 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2860 0 0 {name=Mholdoffcap L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 580 2860 0 0 {name=l228 lab=hold_off}
C {lab_pin.sym} 620 2890 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 620 2860 0 1 {name=l230 lab=vdd}
T {33 fF, inverted while the S_HOLD pfet conducts} 640 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3120 0 0 {name=Mrepn L=0.35 W=48 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l231 lab=gate_n}
C {lab_pin.sym} -20 3120 0 0 {name=l232 lab=gate_n}
C {lab_pin.sym} 20 3150 0 1 {name=l233 lab=stack}
C {lab_pin.sym} 20 3120 0 1 {name=l234 lab=stack}
T {replica of Mn, 24 times as wide, in its own p-well at the stack node as Mn is at sense; L=0.35 against Mn's 0.5 brings Iq to 2.8 nA at tt and 2.0 nA at ss_cold (6.0 nA at ff_hot)} 40 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3120 0 0 {name=Mrepp L=0.35 W=96 nf=1 mult=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0.00302083 nrs=0.00302083 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l235 lab=stack_p}
C {lab_pin.sym} 280 3120 0 0 {name=l236 lab=gate_p}
C {lab_pin.sym} 320 3150 0 1 {name=l237 lab=gate_p}
C {lab_pin.sym} 320 3120 0 1 {name=l238 lab=vdd}
T {replica of Mp, 24 times as wide, n-well at vdd; with the well at its source Iq rose 4.4-fold from ss_cold to ff_hot, with vdd 3-fold} 340 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3120 0 0 {name=Mstacksrc L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3090 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 580 3120 0 0 {name=l240 lab=vbp}
C {lab_pin.sym} 620 3150 0 1 {name=l241 lab=gate_n}
C {lab_pin.sym} 620 3120 0 1 {name=l242 lab=vdd}
T {long source from vbp, 18 nA into the stack at tt, so Iq follows ibias} 640 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3120 0 0 {name=Mstacksink L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3090 0 1 {name=l243 lab=gate_p}
C {lab_pin.sym} 880 3120 0 0 {name=l244 lab=vbn}
C {lab_pin.sym} 920 3150 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 920 3120 0 1 {name=l246 lab=vss}
T {long sink from vbn against Mstacksrc; the OTA takes up their difference} 940 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3120 0 0 {name=Mcouple L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l247 lab=gate_p}
C {lab_pin.sym} 1180 3120 0 0 {name=l248 lab=gate_n}
C {lab_pin.sym} 1220 3150 0 1 {name=l249 lab=gate_p}
C {lab_pin.sym} 1220 3120 0 1 {name=l250 lab=vss}
T {gate coupling, 12 um2 of LVT gate, so gate_n follows gate_p above the stack pole} 1240 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=Mgateoff L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l251 lab=gate_n}
C {lab_pin.sym} -20 3380 0 0 {name=l252 lab=disabled}
C {lab_pin.sym} 20 3410 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 20 3380 0 1 {name=l254 lab=vss}
T {power-down clamp, gate_n to vss while the OTA holds gate_p at vdd, so Mn and Mp leak nothing from sense} 40 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3380 0 0 {name=Mdisp L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3350 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 280 3380 0 0 {name=l256 lab=bias_en}
C {lab_pin.sym} 320 3410 0 1 {name=l257 lab=disabled}
C {lab_pin.sym} 320 3380 0 1 {name=l258 lab=vdd}
T {enable inverter, L=0.5 for leakage} 340 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3380 0 0 {name=Mdisn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3350 0 1 {name=l259 lab=disabled}
C {lab_pin.sym} 580 3380 0 0 {name=l260 lab=bias_en}
C {lab_pin.sym} 620 3410 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 620 3380 0 1 {name=l262 lab=vss}
T {enable inverter} 640 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3380 0 0 {name=Mstackon L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3350 0 1 {name=l263 lab=stack_p}
C {lab_pin.sym} 880 3380 0 0 {name=l264 lab=bias_en}
C {lab_pin.sym} 920 3410 0 1 {name=l265 lab=stack}
C {lab_pin.sym} 920 3380 0 1 {name=l266 lab=stack}
T {opens the stack in power-down, where both wide LVT replicas leak microamps at zero gate drive; in Mrepn's p-well, so it conducts at ss_cold} 940 3420 0 0 0.2 0.2 {}
