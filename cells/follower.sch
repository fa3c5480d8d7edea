v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-B follower and electrode switches} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 120 0 0 {name=p4 lab=gate}
C {iopin.sym} -200 160 0 0 {name=p5 lab=sense}
C {iopin.sym} -200 200 0 0 {name=p6 lab=we}
C {iopin.sym} -200 240 0 0 {name=p7 lab=dp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=dn}
C {ipin.sym} -200 320 0 0 {name=p9 lab=connect}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mn L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=sense}
T {isolated p-well (deep n-well), body at sense; Vgs 0.52 V at 350 nA ss_cold, 1 um2 gate} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mp L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=sense}
T {own n-well at sense; Vsg 0.52 V at 350 nA ss_cold, L=0.5 cuts its ff_hot leakage eightfold} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=Riso L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=weside}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {10 kOhm at tt, sets the loop zero with Rs and Cdl} 640 40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Mdel1n L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l55 lab=delay1}
C {lab_pin.sym} 1180 520 0 0 {name=l56 lab=early}
C {lab_pin.sym} 1220 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l58 lab=vss}
T {delay chain, long L for ns steps} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mdel1p L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l60 lab=early}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=delay1}
C {lab_pin.sym} 20 780 0 1 {name=l62 lab=vdd}
T {delay chain} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Mdel2n L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l63 lab=delay2}
C {lab_pin.sym} 280 780 0 0 {name=l64 lab=delay1}
C {lab_pin.sym} 320 810 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l66 lab=vss}
T {delay chain} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=Mdel2p L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l68 lab=delay1}
C {lab_pin.sym} 620 810 0 1 {name=l69 lab=delay2}
C {lab_pin.sym} 620 780 0 1 {name=l70 lab=vdd}
T {delay chain} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Mdel3n L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l71 lab=delay3}
C {lab_pin.sym} 880 780 0 0 {name=l72 lab=delay2}
C {lab_pin.sym} 920 810 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l74 lab=vss}
T {delay chain} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=Mdel3p L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 780 0 0 {name=l76 lab=delay2}
C {lab_pin.sym} 1220 810 0 1 {name=l77 lab=delay3}
C {lab_pin.sym} 1220 780 0 1 {name=l78 lab=vdd}
T {delay chain} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mdel4n L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l79 lab=late}
C {lab_pin.sym} -20 1040 0 0 {name=l80 lab=delay3}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l82 lab=vss}
T {delay chain} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=Mdel4p L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 280 1040 0 0 {name=l84 lab=delay3}
C {lab_pin.sym} 320 1070 0 1 {name=l85 lab=late}
C {lab_pin.sym} 320 1040 0 1 {name=l86 lab=vdd}
T {delay chain} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=Mnor1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l87 lab=we_off}
C {lab_pin.sym} 580 1040 0 0 {name=l88 lab=early}
C {lab_pin.sym} 620 1070 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l90 lab=vss}
T {NOR, S_WE closed while either input is high} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=Mnor2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l91 lab=we_off}
C {lab_pin.sym} 880 1040 0 0 {name=l92 lab=late}
C {lab_pin.sym} 920 1070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l94 lab=vss}
T {NOR} 940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=Mnor1p L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l96 lab=early}
C {lab_pin.sym} 1220 1070 0 1 {name=l97 lab=normid}
C {lab_pin.sym} 1220 1040 0 1 {name=l98 lab=vdd}
T {NOR, series pair doubled} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mnor2p L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l99 lab=normid}
C {lab_pin.sym} -20 1300 0 0 {name=l100 lab=late}
C {lab_pin.sym} 20 1330 0 1 {name=l101 lab=we_off}
C {lab_pin.sym} 20 1300 0 1 {name=l102 lab=vdd}
T {NOR} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mwedrvn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l103 lab=we_on}
C {lab_pin.sym} 280 1300 0 0 {name=l104 lab=we_off}
C {lab_pin.sym} 320 1330 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l106 lab=vss}
T {S_WE n gate driver} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=Mwedrvp L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l108 lab=we_off}
C {lab_pin.sym} 620 1330 0 1 {name=l109 lab=we_on}
C {lab_pin.sym} 620 1300 0 1 {name=l110 lab=vdd}
T {S_WE n gate driver} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mnand1n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l111 lab=hold_on}
C {lab_pin.sym} 880 1300 0 0 {name=l112 lab=early}
C {lab_pin.sym} 920 1330 0 1 {name=l113 lab=nandmid}
C {lab_pin.sym} 920 1300 0 1 {name=l114 lab=vss}
T {NAND, S_HOLD and S_PRE closed unless both inputs are high} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mnand2n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l115 lab=nandmid}
C {lab_pin.sym} 1180 1300 0 0 {name=l116 lab=late}
C {lab_pin.sym} 1220 1330 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l118 lab=vss}
T {NAND, series pair doubled} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=Mnand1p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l120 lab=early}
C {lab_pin.sym} 20 1590 0 1 {name=l121 lab=hold_on}
C {lab_pin.sym} 20 1560 0 1 {name=l122 lab=vdd}
T {NAND} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=Mnand2p L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 280 1560 0 0 {name=l124 lab=late}
C {lab_pin.sym} 320 1590 0 1 {name=l125 lab=hold_on}
C {lab_pin.sym} 320 1560 0 1 {name=l126 lab=vdd}
T {NAND} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=Mholddrvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l127 lab=hold_off}
C {lab_pin.sym} 580 1560 0 0 {name=l128 lab=hold_on}
C {lab_pin.sym} 620 1590 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 1560 0 1 {name=l130 lab=vss}
T {S_HOLD and S_PRE p gate driver} 640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=Mholddrvp L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 880 1560 0 0 {name=l132 lab=hold_on}
C {lab_pin.sym} 920 1590 0 1 {name=l133 lab=hold_off}
C {lab_pin.sym} 920 1560 0 1 {name=l134 lab=vdd}
T {S_HOLD and S_PRE p gate driver} 940 1600 0 0 0.2 0.2 {}
