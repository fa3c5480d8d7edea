v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable delay} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pd}
C {opin.sym} -200 120 0 0 {name=p4 lab=bias_en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pd_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {restores pd_b at once when pd falls} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIN1 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {L 16 makes a weak pull-down, about 100 ns into MC} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MC L=10 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {40 um2 of gate, about 0.34 pF held in inversion, with MIN1 sets the delay} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MIP2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=pd_late}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {L 0.5 cuts leakage at ff, 70 C} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=pd_late}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pd_b}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {L 0.5 cuts leakage at ff, 70 C} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MAN1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=bias_en}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=nand_mid}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
T {NAND drives every enable gate} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MAN2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=nand_mid}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=pd_late}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vss}
T {NAND drives every enable gate} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MAP1 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=bias_en}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vdd}
T {raises bias_en at once when pd falls} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MAP2 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=pd_late}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=bias_en}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vdd}
T {NAND drives every enable gate} 940 300 0 0 0.2 0.2 {}
