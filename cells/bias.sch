v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 120 0 0 {name=p4 lab=bias_en}
C {opin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {opin.sym} -200 240 0 0 {name=p7 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Men L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias path switch, L=1 for low off leakage with vdd across it} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mvbn L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {N unit diode, same geometry as every sink it sets} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msinkp L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {N unit, 100 nA into the vbp diode} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mvbp L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {P unit diode, same geometry as every source it sets} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Msrcnc L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vbnc}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {P unit, 100 nA into the vbnc stack} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mvbnc1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=ncmid}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
T {weak diode stack, vbnc 0.23 to 0.25 V over vbn at the corners} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Mvbnc2 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=ncmid}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vss}
T {second half of the stack; W=0.42 L=20 has no valid ss model} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Minvn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=bias_dis}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=bias_en}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {enable inverter, L=0.5 for low leakage} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=Minvp L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=bias_en}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=bias_dis}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vdd}
T {enable inverter} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Moffn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=bias_dis}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
T {power-down clamp, pA when off} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Moffnc L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=bias_dis}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vss}
T {power-down clamp} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Moffp L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=bias_en}
C {lab_pin.sym} 320 550 0 1 {name=l47 lab=vbp}
C {lab_pin.sym} 320 520 0 1 {name=l48 lab=vdd}
T {power-down clamp, pA when off} 340 560 0 0 0.2 0.2 {}
C {capa.sym} 600 520 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 600 490 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 600 550 0 1 {name=l50 lab=vss}
T {wire estimate} 640 560 0 0 0.2 0.2 {}
C {capa.sym} 900 520 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 900 490 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 900 550 0 1 {name=l52 lab=vss}
T {wire estimate} 940 560 0 0 0.2 0.2 {}
C {capa.sym} 1200 520 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l53 lab=vbnc}
C {lab_pin.sym} 1200 550 0 1 {name=l54 lab=vss}
T {wire estimate} 1240 560 0 0 0.2 0.2 {}
