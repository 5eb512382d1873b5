v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -460 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -420 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 0 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -80 600 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 520 -60 3 0 {name=p5 lab=sump}
C {devices/iopin.sym} 520 660 1 0 {name=p6 lab=sumn}
C {devices/iopin.sym} 760 0 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} 760 600 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -280 -360 0 0 {name=p9 lab=vrefp}
C {devices/ipin.sym} -280 -320 0 0 {name=p10 lab=vrefn}
C {devices/ipin.sym} -280 -280 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} -280 -220 0 0 {name=p12 lab=p1}
C {devices/ipin.sym} -280 -180 0 0 {name=p13 lab=p1b}
C {devices/ipin.sym} -280 -140 0 0 {name=p14 lab=p1d}
C {devices/ipin.sym} -280 -100 0 0 {name=p15 lab=p1db}
C {devices/ipin.sym} -280 -60 0 0 {name=p16 lab=p2}
C {devices/ipin.sym} -280 -20 0 0 {name=p17 lab=p2b}
C {devices/ipin.sym} -280 40 0 0 {name=p18 lab=selh}
C {devices/ipin.sym} -280 80 0 0 {name=p19 lab=selhb}
C {devices/ipin.sym} -280 120 0 0 {name=p20 lab=sell}
C {devices/ipin.sym} -280 160 0 0 {name=p21 lab=sellb}
T {P SIDE} -60 -440 0 0 0.3 0.3 {}
N -80 0 -30 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 3 1 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 1 1 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l1 lab=p1d}
C {devices/lab_pin.sym} 0 80 0 0 {name=l2 lab=p1db}
C {devices/lab_pin.sym} 0 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 0 40 0 0 {name=l4 lab=vdd}
N -30 0 -30 40 {}
N 30 0 30 40 {}
T {input gate, minimum
0.86 MOhm worst (0.8 V, ss_cold)} -60 110 0 0 0.2 0.2 {}
N 30 0 120 0 {}
N 120 0 200 0 {}
C {devices/lab_wire.sym} 170 0 0 0 {name=l5 lab=botp}
N 120 0 120 -80 {}
N 120 -80 120 -120 {}
N 120 -120 120 -240 {}
N 120 -240 120 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -140 3 1 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 150 -60 1 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -160 0 0 {name=l6 lab=selh}
C {devices/lab_pin.sym} 150 -40 0 0 {name=l7 lab=selhb}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 150 -80 0 0 {name=l9 lab=vdd}
N 180 -120 180 -80 {}
C {devices/lab_pin.sym} 180 -120 0 1 {name=l10 lab=vrefp}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 3 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 150 -220 1 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -320 0 0 {name=l11 lab=sell}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l12 lab=sellb}
C {devices/lab_pin.sym} 150 -280 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 150 -240 0 0 {name=l14 lab=vdd}
N 180 -280 180 -240 {}
C {devices/lab_pin.sym} 180 -280 0 1 {name=l15 lab=vrefn}
T {DAC, under 30 kOhm at ss_cold} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 0 1 0 {name=CSP model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {Cs1 0.5 pF, kT/C} 190 30 0 0 0.2 0.2 {}
N 260 0 300 0 {}
N 300 0 400 0 {}
C {devices/lab_wire.sym} 370 0 0 0 {name=l16 lab=topp}
N 300 0 300 -80 {}
N 300 -80 300 -120 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -140 3 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 330 -60 1 1 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -160 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} 330 -40 0 0 {name=l18 lab=p1b}
C {devices/lab_pin.sym} 330 -120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 330 -80 0 0 {name=l20 lab=vdd}
N 360 -120 360 -80 {}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l21 lab=vcm}
T {top-plate reset
minimum for low injection} 280 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 -20 3 1 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 430 60 1 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 -40 0 0 {name=l22 lab=p2}
C {devices/lab_pin.sym} 430 80 0 0 {name=l23 lab=p2b}
C {devices/lab_pin.sym} 430 0 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 430 40 0 0 {name=l25 lab=vdd}
N 400 0 400 40 {}
N 460 0 460 40 {}
T {summing-node gate
standard nfet, no lvt leakage here} 380 110 0 0 0.2 0.2 {}
N 460 0 520 0 {}
N 520 0 560 0 {}
N 520 0 520 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 0 3 0 {name=CIP[1:0] model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {Ci1 two Cs1 units
gain 0.5 by ratio} 560 -80 0 0 0.2 0.2 {}
N 620 0 700 0 {}
N 700 0 760 0 {}
N 700 0 700 30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 60 0 0 {name=CLP model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 0 {name=l26 lab=vss}
T {CL1 1.1 pF, transfer-phase margin
with the boost forced, against p2 settling} 730 40 0 0 0.2 0.2 {}
T {N SIDE, MIRROR OF P} -60 440 0 0 0.3 0.3 {}
N -80 600 -30 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 1 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 3 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 520 0 0 {name=l27 lab=p1db}
C {devices/lab_pin.sym} 0 640 0 0 {name=l28 lab=p1d}
C {devices/lab_pin.sym} 0 560 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 0 600 0 0 {name=l30 lab=vss}
N -30 560 -30 600 {}
N 30 560 30 600 {}
N 30 600 120 600 {}
N 120 600 200 600 {}
C {devices/lab_wire.sym} 170 600 0 0 {name=l31 lab=botn}
N 120 600 120 680 {}
N 120 680 120 720 {}
N 120 720 120 840 {}
N 120 840 120 880 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 660 1 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 740 3 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 640 0 0 {name=l32 lab=selhb}
C {devices/lab_pin.sym} 150 760 0 0 {name=l33 lab=selh}
C {devices/lab_pin.sym} 150 680 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 150 720 0 0 {name=l35 lab=vss}
N 180 680 180 720 {}
C {devices/lab_pin.sym} 180 720 0 1 {name=l36 lab=vrefn}
C {sky130_fd_pr/pfet_01v8.sym} 150 820 1 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 900 3 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 800 0 0 {name=l37 lab=sellb}
C {devices/lab_pin.sym} 150 920 0 0 {name=l38 lab=sell}
C {devices/lab_pin.sym} 150 840 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 150 880 0 0 {name=l40 lab=vss}
N 180 840 180 880 {}
C {devices/lab_pin.sym} 180 880 0 1 {name=l41 lab=vrefp}
T {references swapped on this side} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 600 1 0 {name=CSN model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
N 260 600 300 600 {}
N 300 600 400 600 {}
C {devices/lab_wire.sym} 370 600 0 0 {name=l42 lab=topn}
N 300 600 300 680 {}
N 300 680 300 720 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 660 1 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 740 3 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 640 0 0 {name=l43 lab=p1b}
C {devices/lab_pin.sym} 330 760 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 330 680 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 330 720 0 0 {name=l46 lab=vss}
N 360 680 360 720 {}
C {devices/lab_pin.sym} 360 720 0 1 {name=l47 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 430 540 1 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 430 620 3 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 520 0 0 {name=l48 lab=p2b}
C {devices/lab_pin.sym} 430 640 0 0 {name=l49 lab=p2}
C {devices/lab_pin.sym} 430 560 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 430 600 0 0 {name=l51 lab=vss}
N 400 560 400 600 {}
N 460 560 460 600 {}
N 460 600 520 600 {}
N 520 600 560 600 {}
N 520 600 520 660 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 600 3 0 {name=CIN[1:0] model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
N 620 600 700 600 {}
N 700 600 760 600 {}
N 700 600 700 570 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 540 2 0 {name=CLN model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 510 0 0 {name=l52 lab=vss}

T {HOLD-PHASE LOAD, P SIDE} 860 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 3 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 1 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l201 lab=p1}
C {devices/lab_pin.sym} 900 80 0 0 {name=l202 lab=p1b}
C {devices/lab_pin.sym} 900 0 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 900 40 0 0 {name=l204 lab=vdd}
N 870 0 870 40 {}
N 930 0 930 40 {}
C {devices/lab_pin.sym} 870 0 0 0 {name=l205 lab=sump}
N 930 0 990 0 {}
N 990 0 990 30 {}
C {devices/lab_wire.sym} 960 0 0 0 {name=l206 lab=holdp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 990 60 0 0 {name=CHP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 990 90 0 0 {name=l207 lab=vss}
T {0.4 pF on the summing node in p1 only
lowers the hold-phase feedback factor
floats in p2, so it adds no offset} 1020 40 0 0 0.2 0.2 {}
T {HOLD-PHASE LOAD, N SIDE} 860 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 3 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 1 1 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 560 0 0 {name=l261 lab=p1}
C {devices/lab_pin.sym} 900 680 0 0 {name=l262 lab=p1b}
C {devices/lab_pin.sym} 900 600 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 900 640 0 0 {name=l264 lab=vdd}
N 870 600 870 640 {}
N 930 600 930 640 {}
C {devices/lab_pin.sym} 870 600 0 0 {name=l265 lab=sumn}
N 930 600 990 600 {}
N 990 600 990 630 {}
C {devices/lab_wire.sym} 960 600 0 0 {name=l266 lab=holdn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 990 660 0 0 {name=CHN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 990 690 0 0 {name=l267 lab=vss}
T {0.4 pF on the summing node in p1 only
lowers the hold-phase feedback factor
floats in p2, so it adds no offset} 1020 640 0 0 0.2 0.2 {}
