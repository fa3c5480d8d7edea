v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror core} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p2 lab=in}
C {iopin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=drain_in}
C {iopin.sym} -200 160 0 0 {name=p5 lab=drain_out}
C {iopin.sym} -200 200 0 0 {name=p6 lab=bias_casc}
C {ipin.sym} -200 240 0 0 {name=p7 lab=casc}
C {ipin.sym} -200 280 0 0 {name=p8 lab=na}
C {ipin.sym} -200 320 0 0 {name=p9 lab=nb}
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
