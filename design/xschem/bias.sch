v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -80 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -200 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 20 140 1 0 {name=p3 lab=ibias}
C {devices/opin.sym} -220 140 1 0 {name=p4 lab=ib1}
C {devices/opin.sym} 220 140 1 0 {name=p5 lab=ib2}
N -300 -80 220 -80 {}
N -220 -30 -220 -80 {}
N 20 -30 20 -80 {}
N 220 -30 220 -80 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 1 {name=M1 L=8 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 0 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
N -180 0 -20 0 {}
N 20 30 20 60 {}
N 20 60 20 140 {}
N -60 60 20 60 {}
N -60 60 -60 0 {}
N 140 60 20 60 {}
N 140 60 140 0 {}
N 140 0 180 0 {}
N -220 30 -220 140 {}
N 220 30 220 140 {}
T {5 nA reference
W/L 0.5, near weak inversion (gm/Id 17)
32 um2 for 3 % copy spread (1 sigma)} -40 200 0 0 0.2 0.2 {}
T {4/5 copy, ib1 4 nA, set by OTA1's power
L 8 for output resistance
at 0.3 to 0.6 V} -340 200 0 0 0.2 0.2 {}
T {OTA2's own core, 1.56 nA
narrow pfet copies run high
so W 2 at L 20 stops near 1/3} 240 200 0 0 0.2 0.2 {}
