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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtail L=4 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 uA tail, ten P units} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=4 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=fold1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=tail}
T {160 um2 and weak inversion for low noise} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=4 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=fold2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=tail}
T {matched to M1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mref L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=sink}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {0.2 uA into the sink reference} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mdiode L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=sink}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {sink reference, same L as M3 and M4} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M3 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=fold1}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=sink}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
T {0.8 uA folding sink; L = 20 lowers its gm and flicker noise} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=M4 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=fold2}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=sink}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vss}
T {matched to M3} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=fold1}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {cascode, 0.3 uA} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=out}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=fold2}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vss}
T {cascode, 0.3 uA} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M7 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=mirror}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vdd}
T {load diode} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M8 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=out}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vdd}
T {uncascoded load: its ro holds A0 near 54 dB and p1 near 3e4 rad/s, and out reaches vdd - 0.15 V} 40 560 0 0 0.2 0.2 {}
C {capa.sym} 300 520 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 300 490 0 1 {name=l45 lab=out}
C {lab_pin.sym} 300 550 0 1 {name=l46 lab=vss}
T {wire estimate, output to follower gates} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=Mpd L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l47 lab=inp}
C {lab_pin.sym} 580 520 0 0 {name=l48 lab=bias_en}
C {lab_pin.sym} 620 550 0 1 {name=l49 lab=out}
C {lab_pin.sym} 620 520 0 1 {name=l50 lab=vdd}
T {power-down clamp: out to vref turns both followers off; LVT conducts at 0.81 V} 640 560 0 0 0.2 0.2 {}
