v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Standing current of the mirrors} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 120 0 0 {name=p4 lab=dp}
C {iopin.sym} -200 160 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vbp}
C {ipin.sym} -200 280 0 0 {name=p8 lab=bias_en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MQN L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMQNd lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=lMQNg lab=gate_n}
C {lab_pin.sym} 20 30 0 1 {name=lMQNs lab=middle}
C {lab_pin.sym} 20 0 0 1 {name=lMQNb lab=vss}
T {takes the standing current from the PMOS mirror input, a quarter of MRN} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MQP L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lMQPd lab=middle}
C {lab_pin.sym} 280 0 0 0 {name=lMQPg lab=gate_p}
C {lab_pin.sym} 320 30 0 1 {name=lMQPs lab=dn}
C {lab_pin.sym} 320 0 0 1 {name=lMQPb lab=vdd}
T {gives the same current to the NMOS mirror input, a quarter of MRP} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MRN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMRNd lab=gate_n}
C {lab_pin.sym} 580 0 0 0 {name=lMRNg lab=gate_n}
C {lab_pin.sym} 620 30 0 1 {name=lMRNs lab=replica_n}
C {lab_pin.sym} 620 0 0 1 {name=lMRNb lab=vss}
T {replica of MQN, its source near vref, so the stack sits at mid-supply} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MRP L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=lMRPd lab=replica_p}
C {lab_pin.sym} 880 0 0 0 {name=lMRPg lab=gate_p}
C {lab_pin.sym} 920 30 0 1 {name=lMRPs lab=gate_p}
C {lab_pin.sym} 920 0 0 1 {name=lMRPb lab=vdd}
T {replica of MQP} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMENd lab=replica_n}
C {lab_pin.sym} 1180 0 0 0 {name=lMENg lab=bias_en}
C {lab_pin.sym} 1220 30 0 1 {name=lMENs lab=vref}
C {lab_pin.sym} 1220 0 0 1 {name=lMENb lab=vss}
T {opens the replica in power-down, where MRN would leak from vref, LVT because its source is at vref} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MEP L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lMEPd lab=vref}
C {lab_pin.sym} -20 260 0 0 {name=lMEPg lab=disabled}
C {lab_pin.sym} 20 290 0 1 {name=lMEPs lab=replica_p}
C {lab_pin.sym} 20 260 0 1 {name=lMEPb lab=vdd}
T {opens the replica in power-down, long because LVT leaks at ff, 70 C} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MSP L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=lMSPd lab=vdd}
C {lab_pin.sym} 280 260 0 0 {name=lMSPg lab=vbp}
C {lab_pin.sym} 320 290 0 1 {name=lMSPs lab=gate_n}
C {lab_pin.sym} 320 260 0 1 {name=lMSPb lab=vdd}
T {a fifth of a P unit, about 20 nA} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MSN L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=lMSNd lab=gate_p}
C {lab_pin.sym} 580 260 0 0 {name=lMSNg lab=vbn}
C {lab_pin.sym} 620 290 0 1 {name=lMSNs lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=lMSNb lab=vss}
T {a fifth of an N unit, about 20 nA} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MCN L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=lMCNd lab=gate_n}
C {lab_pin.sym} 880 260 0 0 {name=lMCNg lab=disabled}
C {lab_pin.sym} 920 290 0 1 {name=lMCNs lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=lMCNb lab=vss}
T {power-down clamp, keeps the stack off without a clock} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MCP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=lMCPd lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=lMCPg lab=bias_en}
C {lab_pin.sym} 1220 290 0 1 {name=lMCPs lab=gate_p}
C {lab_pin.sym} 1220 260 0 1 {name=lMCPb lab=vdd}
T {power-down clamp} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MIP L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=lMIPd lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=lMIPg lab=bias_en}
C {lab_pin.sym} 20 550 0 1 {name=lMIPs lab=disabled}
C {lab_pin.sym} 20 520 0 1 {name=lMIPb lab=vdd}
T {enable inverter, L=0.5 for leakage} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=lMINd lab=disabled}
C {lab_pin.sym} 280 520 0 0 {name=lMINg lab=bias_en}
C {lab_pin.sym} 320 550 0 1 {name=lMINs lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=lMINb lab=vss}
T {enable inverter} 340 560 0 0 0.2 0.2 {}
