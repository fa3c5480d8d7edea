v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Swap phase driver} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=swap}
C {opin.sym} -200 120 0 0 {name=p4 lab=na}
C {opin.sym} -200 160 0 0 {name=p5 lab=nb}
C {opin.sym} -200 200 0 0 {name=p6 lab=pa}
C {opin.sym} -200 240 0 0 {name=p7 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=swap_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=swap}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MBP1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=swap}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=swap_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=phase}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=swap_b}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MBP2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=swap_b}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=phase}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDN1 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=delay_1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=phase}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {long channel sets the 30 ns overlap at tt} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MDP1 L=4.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=phase}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=delay_1}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vdd}
T {long channel sets the 30 ns overlap at tt} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MDN2 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=delay_2}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=delay_1}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vss}
T {long channel sets the 30 ns overlap at tt} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MDP2 L=4.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=delay_1}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=delay_2}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vdd}
T {long channel sets the 30 ns overlap at tt} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MDN3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=delay_3}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=delay_2}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vss}
T {weak, limits crowbar on the slow edge} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MDP3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=delay_2}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=delay_3}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vdd}
T {weak, limits crowbar on the slow edge} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MDN4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=delayed}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=delay_3}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MDP4 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=delay_3}
C {lab_pin.sym} 320 550 0 1 {name=l47 lab=delayed}
C {lab_pin.sym} 320 520 0 1 {name=l48 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MAN1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l49 lab=na}
C {lab_pin.sym} 580 520 0 0 {name=l50 lab=phase}
C {lab_pin.sym} 620 550 0 1 {name=l51 lab=nand_mid}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=vss}
T {series pair, double width} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MAN2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l53 lab=nand_mid}
C {lab_pin.sym} 880 520 0 0 {name=l54 lab=delayed}
C {lab_pin.sym} 920 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l56 lab=vss}
T {series pair, double width} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MAP1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l58 lab=phase}
C {lab_pin.sym} 1220 550 0 1 {name=l59 lab=na}
C {lab_pin.sym} 1220 520 0 1 {name=l60 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MAP2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=delayed}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=na}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MAN3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l65 lab=pa}
C {lab_pin.sym} 280 780 0 0 {name=l66 lab=na}
C {lab_pin.sym} 320 810 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l68 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MAP3 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l70 lab=na}
C {lab_pin.sym} 620 810 0 1 {name=l71 lab=pa}
C {lab_pin.sym} 620 780 0 1 {name=l72 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MBN3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l73 lab=pb}
C {lab_pin.sym} 880 780 0 0 {name=l74 lab=phase}
C {lab_pin.sym} 920 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l76 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MBN4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l77 lab=pb}
C {lab_pin.sym} 1180 780 0 0 {name=l78 lab=delayed}
C {lab_pin.sym} 1220 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l80 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MBP3 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=phase}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=nor_mid}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdd}
T {series pair, double width} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MBP4 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l85 lab=nor_mid}
C {lab_pin.sym} 280 1040 0 0 {name=l86 lab=delayed}
C {lab_pin.sym} 320 1070 0 1 {name=l87 lab=pb}
C {lab_pin.sym} 320 1040 0 1 {name=l88 lab=vdd}
T {series pair, double width} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MBN5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l89 lab=nb}
C {lab_pin.sym} 580 1040 0 0 {name=l90 lab=pb}
C {lab_pin.sym} 620 1070 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l92 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MBP5 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 880 1040 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 920 1070 0 1 {name=l95 lab=nb}
C {lab_pin.sym} 920 1040 0 1 {name=l96 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 940 1080 0 0 0.2 0.2 {}
