v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS regulated-cascode mirror} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=out}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 240 0 0 {name=p7 lab=na}
C {ipin.sym} -200 280 0 0 {name=p8 lab=nb}
C {opin.sym} -200 320 0 0 {name=p9 lab=reg}
C {ipin.sym} -200 360 0 0 {name=p10 lab=casc}
C {ipin.sym} -200 400 0 0 {name=p11 lab=bias_en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {critical A, first half of 40 um2, fingers in A B B A} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MB1 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=drain_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {critical B, first half} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MB2 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=drain_b}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {critical B, second half} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MA2 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=drain_a}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vss}
T {critical A, second half} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MDL L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l4 lab=vss}
T {dummy at the left end, gives the outer fingers the inner ones' edges} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MDR L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vss}
T {dummy at the right end} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MSAI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l9 lab=drain_a}
C {lab_pin.sym} 280 260 0 0 {name=l10 lab=na}
C {lab_pin.sym} 320 290 0 1 {name=l11 lab=drain_in}
C {lab_pin.sym} 320 260 0 1 {name=l12 lab=vss}
T {smallest switch, 0.5 fC of channel charge, 1 mV drop at 350 nA} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MSBO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l13 lab=drain_b}
C {lab_pin.sym} 580 260 0 0 {name=l14 lab=na}
C {lab_pin.sym} 620 290 0 1 {name=l15 lab=drain_out}
C {lab_pin.sym} 620 260 0 1 {name=l16 lab=vss}
T {smallest switch, same as MSAI} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MSAO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l17 lab=drain_a}
C {lab_pin.sym} 880 260 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 920 290 0 1 {name=l19 lab=drain_out}
C {lab_pin.sym} 920 260 0 1 {name=l20 lab=vss}
T {smallest switch, same as MSAI} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MSBI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l21 lab=drain_b}
C {lab_pin.sym} 1180 260 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1220 290 0 1 {name=l23 lab=drain_in}
C {lab_pin.sym} 1220 260 0 1 {name=l24 lab=vss}
T {smallest switch, same as MSAI} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCI L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=in}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=bias_casc}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=drain_in}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vss}
T {standard Vt blocks at 10 pA, W/L 10 holds the drains near 0.2 V} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MCO L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l29 lab=out}
C {lab_pin.sym} 280 520 0 0 {name=l30 lab=casc}
C {lab_pin.sym} 320 550 0 1 {name=l31 lab=drain_out}
C {lab_pin.sym} 320 520 0 1 {name=l32 lab=vss}
T {matches MCI, shared drain halves the leaking junction at out} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=CM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l63 lab=drain_out}
C {lab_pin.sym} 600 550 0 1 {name=l64 lab=casc}
T {0.2 pF Miller path, keeps the loop phase while MCO carries only leakage} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=CMI model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 1 {name=l65 lab=drain_in}
C {lab_pin.sym} 900 550 0 1 {name=l66 lab=bias_casc}
T {matches CM so that the swap charge splits evenly between the sides} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MGP L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1220 550 0 1 {name=l35 lab=bias_casc}
C {lab_pin.sym} 1220 520 0 1 {name=l36 lab=vdd}
T {one P unit, 100 nA} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MG1 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=bias_casc}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=bias_casc}
C {lab_pin.sym} 20 810 0 1 {name=l39 lab=bias_stack}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=vss}
T {stacked diode, sets the critical drains near 0.2 V} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MG2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l41 lab=bias_stack}
C {lab_pin.sym} 280 780 0 0 {name=l42 lab=bias_casc}
C {lab_pin.sym} 320 810 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l44 lab=vss}
T {lower half of the stacked diode} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MIN L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l45 lab=amp_tail}
C {lab_pin.sym} 580 780 0 0 {name=l46 lab=drain_in}
C {lab_pin.sym} 620 810 0 1 {name=l47 lab=amp_mirror}
C {lab_pin.sym} 620 780 0 1 {name=l48 lab=vdd}
T {16 um2, about 2 mV sigma of offset, standard Vt leaves the tail headroom} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MIO L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l49 lab=amp_tail}
C {lab_pin.sym} 880 780 0 0 {name=l50 lab=drain_out}
C {lab_pin.sym} 920 810 0 1 {name=l51 lab=reg}
C {lab_pin.sym} 920 780 0 1 {name=l52 lab=vdd}
T {matches MIN} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MLI L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l53 lab=amp_mirror}
C {lab_pin.sym} 1180 780 0 0 {name=l54 lab=amp_mirror}
C {lab_pin.sym} 1220 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l56 lab=vss}
T {long load for gain, W 0.6 because the W 0.42 bin stalls the ss operating point} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MLO L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=reg}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=amp_mirror}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=vss}
T {matches MLI} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1040 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 1 {name=l61 lab=reg}
C {lab_pin.sym} 300 1070 0 1 {name=l62 lab=vss}
T {0.5 pF dominant pole, over the devices} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1040 0 0 {name=MRE L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l67 lab=replica}
C {lab_pin.sym} 580 1040 0 0 {name=l68 lab=in}
C {lab_pin.sym} 620 1070 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l70 lab=vss}
T {replica of the pair, about I/10, so the tail and bandwidth follow the signal} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MRD L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 880 1040 0 0 {name=l72 lab=replica}
C {lab_pin.sym} 920 1070 0 1 {name=l73 lab=replica}
C {lab_pin.sym} 920 1040 0 1 {name=l74 lab=vdd}
T {replica mirror, 1:1} 940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MRT L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l76 lab=replica}
C {lab_pin.sym} 1220 1070 0 1 {name=l77 lab=amp_tail}
C {lab_pin.sym} 1220 1040 0 1 {name=l78 lab=vdd}
T {tail from the replica} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MFL L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l79 lab=floor}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l82 lab=vss}
T {about 20 nA for the floor mirror} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MFD L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 280 1300 0 0 {name=l84 lab=floor}
C {lab_pin.sym} 320 1330 0 1 {name=l85 lab=floor}
C {lab_pin.sym} 320 1300 0 1 {name=l86 lab=vdd}
T {floor mirror, L as MFT so the ratio holds over corners} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MFT L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l88 lab=floor}
C {lab_pin.sym} 620 1330 0 1 {name=l89 lab=amp_tail}
C {lab_pin.sym} 620 1300 0 1 {name=l90 lab=vdd}
T {tail floor 16 to 18 nA over the corners, keeps the idle loop tracking its input. The W 1 model bin is 2.7 times stronger per um than the W 4 of MFD, so MFT copies about 0.7 of the floor current} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPDIP L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l92 lab=bias_en}
C {lab_pin.sym} 920 1330 0 1 {name=l93 lab=disabled}
C {lab_pin.sym} 920 1300 0 1 {name=l94 lab=vdd}
T {enable inverter, L=0.5 for leakage} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MPDIN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l95 lab=disabled}
C {lab_pin.sym} 1180 1300 0 0 {name=l96 lab=bias_en}
C {lab_pin.sym} 1220 1330 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l98 lab=vss}
T {enable inverter} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=in}
C {lab_pin.sym} -20 1560 0 0 {name=l100 lab=disabled}
C {lab_pin.sym} 20 1590 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l102 lab=vss}
T {power-down clamp: holds the pair gate at vss so the pair and replica stay off; L=1 for pA leakage} 40 1600 0 0 0.2 0.2 {}
