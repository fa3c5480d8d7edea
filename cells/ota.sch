v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -200 280 0 0 {name=p8 lab=bias_en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtail1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail, sixteen P units for 1.6 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mtail2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {tail P unit} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mtail3 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {tail P unit} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mtail4 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {tail P unit} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mtail5 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {tail P unit} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mtail6 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vdd}
T {tail P unit} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=Mtail7 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vdd}
T {tail P unit} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=Mtail8 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vdd}
T {tail P unit} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=Mtail9 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vdd}
T {tail P unit} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=Mtail10 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vdd}
T {tail P unit} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mtail11 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vdd}
T {tail P unit} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mtail12 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 320 550 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 320 520 0 1 {name=l48 lab=vdd}
T {tail P unit} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=Mtail13 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 620 550 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=vdd}
T {tail P unit} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Mtail14 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 520 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 920 550 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 920 520 0 1 {name=l56 lab=vdd}
T {tail P unit} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=Mtail15 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1220 550 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1220 520 0 1 {name=l60 lab=vdd}
T {tail P unit} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mtail16 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=vdd}
T {tail P unit} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 780 0 0 {name=M1 L=4 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 280 780 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 320 810 0 1 {name=l67 lab=fold1}
C {lab_pin.sym} 320 780 0 1 {name=l68 lab=tail}
T {240 um2 against flicker, near weak inversion; more area loads sense and costs loop margin} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=M2 L=4 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 580 780 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 620 810 0 1 {name=l71 lab=fold2}
C {lab_pin.sym} 620 780 0 1 {name=l72 lab=tail}
T {matched to M1} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=Mref1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 780 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 920 810 0 1 {name=l75 lab=sink}
C {lab_pin.sym} 920 780 0 1 {name=l76 lab=vdd}
T {sink reference, P unit} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=Mref2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 780 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1220 810 0 1 {name=l79 lab=sink}
C {lab_pin.sym} 1220 780 0 1 {name=l80 lab=vdd}
T {sink reference, P unit} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=Mdiode L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=sink}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=sink}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=sref1}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vss}
T {one sink unit as the diode, 0.2 uA} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1040 0 0 {name=Rref1 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1010 0 1 {name=l85 lab=sref1}
C {lab_pin.sym} 300 1070 0 1 {name=l86 lab=sref2}
C {lab_pin.sym} 280 1040 0 0 {name=l87 lab=vss}
T {five degeneration resistors in series, so the diode sees the sinks' drop} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1040 0 0 {name=Rref2 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1010 0 1 {name=l88 lab=sref2}
C {lab_pin.sym} 600 1070 0 1 {name=l89 lab=sref3}
C {lab_pin.sym} 580 1040 0 0 {name=l90 lab=vss}
T {five degeneration resistors in series, so the diode sees the sinks' drop} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1040 0 0 {name=Rref3 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1010 0 1 {name=l91 lab=sref3}
C {lab_pin.sym} 900 1070 0 1 {name=l92 lab=sref4}
C {lab_pin.sym} 880 1040 0 0 {name=l93 lab=vss}
T {five degeneration resistors in series, so the diode sees the sinks' drop} 940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1040 0 0 {name=Rref4 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1010 0 1 {name=l94 lab=sref4}
C {lab_pin.sym} 1200 1070 0 1 {name=l95 lab=sref5}
C {lab_pin.sym} 1180 1040 0 0 {name=l96 lab=vss}
T {five degeneration resistors in series, so the diode sees the sinks' drop} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=Rref5 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=l97 lab=sref5}
C {lab_pin.sym} 0 1330 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l99 lab=vss}
T {five degeneration resistors in series, so the diode sees the sinks' drop} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1300 0 0 {name=M3a L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l100 lab=fold1}
C {lab_pin.sym} 280 1300 0 0 {name=l101 lab=sink}
C {lab_pin.sym} 320 1330 0 1 {name=l102 lab=deg_a}
C {lab_pin.sym} 320 1300 0 1 {name=l103 lab=vss}
T {sink unit, 0.2 uA; L = 10 keeps the fold capacitance low} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=M3b L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l104 lab=fold1}
C {lab_pin.sym} 580 1300 0 0 {name=l105 lab=sink}
C {lab_pin.sym} 620 1330 0 1 {name=l106 lab=deg_a}
C {lab_pin.sym} 620 1300 0 1 {name=l107 lab=vss}
T {sink unit} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1300 0 0 {name=M3c L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l108 lab=fold1}
C {lab_pin.sym} 880 1300 0 0 {name=l109 lab=sink}
C {lab_pin.sym} 920 1330 0 1 {name=l110 lab=deg_a}
C {lab_pin.sym} 920 1300 0 1 {name=l111 lab=vss}
T {sink unit} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1300 0 0 {name=M3d L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l112 lab=fold1}
C {lab_pin.sym} 1180 1300 0 0 {name=l113 lab=sink}
C {lab_pin.sym} 1220 1330 0 1 {name=l114 lab=deg_a}
C {lab_pin.sym} 1220 1300 0 1 {name=l115 lab=vss}
T {sink unit} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=M3e L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l116 lab=fold1}
C {lab_pin.sym} -20 1560 0 0 {name=l117 lab=sink}
C {lab_pin.sym} 20 1590 0 1 {name=l118 lab=deg_a}
C {lab_pin.sym} 20 1560 0 1 {name=l119 lab=vss}
T {sink unit} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1560 0 0 {name=Rdega L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1530 0 1 {name=l120 lab=deg_a}
C {lab_pin.sym} 300 1590 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 280 1560 0 0 {name=l122 lab=vss}
T {50 mV degeneration quiets the sink; more drop leaves the sinks in triode at ss} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1560 0 0 {name=M4a L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l123 lab=fold2}
C {lab_pin.sym} 580 1560 0 0 {name=l124 lab=sink}
C {lab_pin.sym} 620 1590 0 1 {name=l125 lab=deg_b}
C {lab_pin.sym} 620 1560 0 1 {name=l126 lab=vss}
T {sink unit, 0.2 uA; L = 10 keeps the fold capacitance low} 640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1560 0 0 {name=M4b L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l127 lab=fold2}
C {lab_pin.sym} 880 1560 0 0 {name=l128 lab=sink}
C {lab_pin.sym} 920 1590 0 1 {name=l129 lab=deg_b}
C {lab_pin.sym} 920 1560 0 1 {name=l130 lab=vss}
T {sink unit} 940 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1560 0 0 {name=M4c L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l131 lab=fold2}
C {lab_pin.sym} 1180 1560 0 0 {name=l132 lab=sink}
C {lab_pin.sym} 1220 1590 0 1 {name=l133 lab=deg_b}
C {lab_pin.sym} 1220 1560 0 1 {name=l134 lab=vss}
T {sink unit} 1240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=M4d L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l135 lab=fold2}
C {lab_pin.sym} -20 1820 0 0 {name=l136 lab=sink}
C {lab_pin.sym} 20 1850 0 1 {name=l137 lab=deg_b}
C {lab_pin.sym} 20 1820 0 1 {name=l138 lab=vss}
T {sink unit} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1820 0 0 {name=M4e L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l139 lab=fold2}
C {lab_pin.sym} 280 1820 0 0 {name=l140 lab=sink}
C {lab_pin.sym} 320 1850 0 1 {name=l141 lab=deg_b}
C {lab_pin.sym} 320 1820 0 1 {name=l142 lab=vss}
T {sink unit} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1820 0 0 {name=Rdegb L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1790 0 1 {name=l143 lab=deg_b}
C {lab_pin.sym} 600 1850 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 580 1820 0 0 {name=l145 lab=vss}
T {50 mV degeneration quiets the sink; more drop leaves the sinks in triode at ss} 640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l146 lab=mirror}
C {lab_pin.sym} 880 1820 0 0 {name=l147 lab=vbnc}
C {lab_pin.sym} 920 1850 0 1 {name=l148 lab=fold1}
C {lab_pin.sym} 920 1820 0 1 {name=l149 lab=vss}
T {cascode, 0.2 uA} 940 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l150 lab=out}
C {lab_pin.sym} 1180 1820 0 0 {name=l151 lab=vbnc}
C {lab_pin.sym} 1220 1850 0 1 {name=l152 lab=fold2}
C {lab_pin.sym} 1220 1820 0 1 {name=l153 lab=vss}
T {cascode, 0.2 uA} 1240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=M7 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l155 lab=mirror}
C {lab_pin.sym} 20 2110 0 1 {name=l156 lab=mirror}
C {lab_pin.sym} 20 2080 0 1 {name=l157 lab=vdd}
T {load diode, LVT so that out reaches vdd - 0.2 V} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2080 0 0 {name=M8 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 280 2080 0 0 {name=l159 lab=mirror}
C {lab_pin.sym} 320 2110 0 1 {name=l160 lab=out}
C {lab_pin.sym} 320 2080 0 1 {name=l161 lab=vdd}
T {load; the short LVT ro sets A0 near 58 dB while 40 um2 keeps its flicker low} 340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2080 0 0 {name=Cout model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2050 0 1 {name=l162 lab=out}
C {lab_pin.sym} 600 2110 0 1 {name=l163 lab=vss}
T {140 fF keeps the loop margin at 350 nA above 60 deg} 640 2120 0 0 0.2 0.2 {}
C {capa.sym} 900 2080 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 900 2050 0 1 {name=l164 lab=out}
C {lab_pin.sym} 900 2110 0 1 {name=l165 lab=vss}
T {wire estimate, output to follower gates} 940 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=Mpd L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l167 lab=bias_en}
C {lab_pin.sym} 1220 2110 0 1 {name=l168 lab=out}
C {lab_pin.sym} 1220 2080 0 1 {name=l169 lab=vdd}
T {power-down clamp: out, the follower's gate_p, to vdd turns Mp off, while the follower pulls gate_n to vss} 1240 2120 0 0 0.2 0.2 {}
