v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror regulation} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=drain_in}
C {iopin.sym} -200 160 0 0 {name=p5 lab=drain_out}
C {iopin.sym} -200 200 0 0 {name=p6 lab=bias_casc}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vbp}
C {opin.sym} -200 320 0 0 {name=p9 lab=reg}
C {ipin.sym} -200 360 0 0 {name=p10 lab=bias_en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MGN L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=bias_casc}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {one N unit, 100 nA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MG1 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=bias_casc}
C {lab_pin.sym} 320 30 0 1 {name=l39 lab=bias_casc}
C {lab_pin.sym} 320 0 0 1 {name=l40 lab=vdd}
T {diode, sets the critical drains near vdd - 0.2 V} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MIN L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=amp_source}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=drain_in}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=amp_tail}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vss}
T {16 um2, about 1 mV sigma of offset} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MIO L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=amp_sink}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=drain_out}
C {lab_pin.sym} 920 30 0 1 {name=l47 lab=amp_tail}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=vss}
T {matches MIN} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MDS L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=amp_source}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=amp_source}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=vdd}
T {long load for gain} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MOS L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l54 lab=amp_source}
C {lab_pin.sym} 20 290 0 1 {name=l55 lab=reg}
C {lab_pin.sym} 20 260 0 1 {name=l56 lab=vdd}
T {sources into reg, matches MDS} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=MDK L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=l58 lab=amp_sink}
C {lab_pin.sym} 320 290 0 1 {name=l59 lab=amp_sink}
C {lab_pin.sym} 320 260 0 1 {name=l60 lab=vdd}
T {long load for gain} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 0 {name=MOK L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l62 lab=amp_sink}
C {lab_pin.sym} 620 290 0 1 {name=l63 lab=amp_fold}
C {lab_pin.sym} 620 260 0 1 {name=l64 lab=vdd}
T {folds the sink branch down, matches MDK} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNF L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l65 lab=amp_fold}
C {lab_pin.sym} 880 260 0 0 {name=l66 lab=amp_fold}
C {lab_pin.sym} 920 290 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l68 lab=vss}
T {long for gain, W 0.6 because the W 0.42 bin stalls the ss operating point} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNO L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l69 lab=reg}
C {lab_pin.sym} 1180 260 0 0 {name=l70 lab=amp_fold}
C {lab_pin.sym} 1220 290 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l72 lab=vss}
T {sinks from reg, matches MNF} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l73 lab=reg}
C {lab_pin.sym} 0 550 0 1 {name=l74 lab=vdd}
T {0.5 pF dominant pole, over the devices} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=MRE L=6 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l80 lab=in}
C {lab_pin.sym} 320 550 0 1 {name=l81 lab=replica}
C {lab_pin.sym} 320 520 0 1 {name=l82 lab=vdd}
T {replica of the pair, about I/20, so the tail and bandwidth follow the signal} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MRD L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l83 lab=replica}
C {lab_pin.sym} 580 520 0 0 {name=l84 lab=replica}
C {lab_pin.sym} 620 550 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l86 lab=vss}
T {replica mirror, 1:1} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MRT L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l87 lab=amp_tail}
C {lab_pin.sym} 880 520 0 0 {name=l88 lab=replica}
C {lab_pin.sym} 920 550 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l90 lab=vss}
T {tail from the replica} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MFL L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 1220 550 0 1 {name=l93 lab=floor}
C {lab_pin.sym} 1220 520 0 1 {name=l94 lab=vdd}
T {about 20 nA for the floor mirror} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MFD L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l95 lab=floor}
C {lab_pin.sym} -20 780 0 0 {name=l96 lab=floor}
C {lab_pin.sym} 20 810 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l98 lab=vss}
T {floor mirror, L as MFT so the ratio holds over corners} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MFT L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l99 lab=amp_tail}
C {lab_pin.sym} 280 780 0 0 {name=l100 lab=floor}
C {lab_pin.sym} 320 810 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l102 lab=vss}
T {tail floor about 3.6 nA at every corner, keeps the idle loop tracking its input} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l104 lab=bias_en}
C {lab_pin.sym} 620 810 0 1 {name=l105 lab=in}
C {lab_pin.sym} 620 780 0 1 {name=l106 lab=vdd}
T {power-down clamp: holds the pair gate at vdd so the pair and replica stay off; L=1 for pA leakage} 640 820 0 0 0.2 0.2 {}
