v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -220 -620 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -220 -580 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -60 -100 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -60 300 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -520 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -200 -480 0 0 {name=p6 lab=vtrim}
C {devices/opin.sym} 760 100 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} -200 -440 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -200 -400 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -200 -360 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -200 -320 0 0 {name=p11 lab=p2b}
T {every switch is a minimum CMOS gate, W 0.42 L 0.15} -220 -260 0 0 0.2 0.2 {}
T {OUTP SIDE} 0 -520 0 0 0.3 0.3 {}
N -60 -100 0 -100 {}
N 0 -200 0 -100 {}
N 0 -100 0 0 {}
N 0 -200 90 -200 {}
N 0 0 320 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 0 3 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {Cc 50 fF} 320 20 0 0 0.2 0.2 {}
N 380 0 700 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -220 1 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -140 3 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l1 lab=p2}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l2 lab=p2b}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l4 lab=vdd}
N 90 -200 90 -160 {}
N 150 -200 150 -160 {}
T {across Cc in p2} 60 -100 0 0 0.2 0.2 {}
N 150 -200 220 -200 {}
N 220 -200 260 -200 {}
C {devices/lab_wire.sym} 200 -200 0 0 {name=l5 lab=rtp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 -200 3 0 {name=CRP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cr 25 fF} 260 -180 0 0 0.2 0.2 {}
N 320 -200 450 -200 {}
N 450 -200 550 -200 {}
C {devices/lab_wire.sym} 380 -200 0 0 {name=l6 lab=rbp}
C {sky130_fd_pr/nfet_01v8.sym} 580 -220 3 1 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -140 1 1 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l7 lab=p2}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l8 lab=p2b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l10 lab=vdd}
N 550 -200 550 -160 {}
N 610 -200 610 -160 {}
N 610 -200 700 -200 {}
N 700 -200 700 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -420 3 1 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 -340 1 1 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 -440 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 250 -320 0 0 {name=l12 lab=p1b}
C {devices/lab_pin.sym} 250 -400 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 250 -360 0 0 {name=l14 lab=vdd}
N 220 -400 220 -360 {}
N 220 -360 220 -200 {}
N 280 -400 280 -360 {}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l15 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 3 1 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -340 1 1 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l16 lab=p1}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l17 lab=p1b}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l19 lab=vdd}
N 450 -400 450 -360 {}
N 450 -360 450 -200 {}
N 510 -400 510 -360 {}
C {devices/lab_pin.sym} 510 -400 0 1 {name=l20 lab=vtrim}
T {refresh in p1} 300 -480 0 0 0.2 0.2 {}
N 700 0 700 100 {}
N 700 100 760 100 {}
N 700 100 700 200 {}
T {OUTN SIDE} 0 680 0 0 0.3 0.3 {}
N -60 300 0 300 {}
N 0 200 0 300 {}
N 0 300 0 400 {}
N 0 400 90 400 {}
N 0 200 320 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 200 3 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {Cc 50 fF} 320 220 0 0 0.2 0.2 {}
N 380 200 700 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 380 1 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 460 3 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 360 0 0 {name=l21 lab=p2}
C {devices/lab_pin.sym} 120 480 0 0 {name=l22 lab=p2b}
C {devices/lab_pin.sym} 120 400 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 440 0 0 {name=l24 lab=vdd}
N 90 400 90 440 {}
N 150 400 150 440 {}
N 150 400 220 400 {}
N 220 400 260 400 {}
C {devices/lab_wire.sym} 200 400 0 0 {name=l25 lab=rtn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 400 3 0 {name=CRN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cr 25 fF} 260 420 0 0 0.2 0.2 {}
N 320 400 450 400 {}
N 450 400 550 400 {}
C {devices/lab_wire.sym} 380 400 0 0 {name=l26 lab=rbn}
C {sky130_fd_pr/nfet_01v8.sym} 580 380 3 1 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 460 1 1 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l27 lab=p2}
C {devices/lab_pin.sym} 580 480 0 0 {name=l28 lab=p2b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 580 440 0 0 {name=l30 lab=vdd}
N 550 400 550 440 {}
N 610 400 610 440 {}
N 610 400 700 400 {}
N 700 200 700 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 560 3 1 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 640 1 1 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 540 0 0 {name=l31 lab=p1}
C {devices/lab_pin.sym} 250 660 0 0 {name=l32 lab=p1b}
C {devices/lab_pin.sym} 250 580 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 250 620 0 0 {name=l34 lab=vdd}
N 220 580 220 620 {}
N 220 400 220 580 {}
N 280 580 280 620 {}
C {devices/lab_pin.sym} 280 620 0 1 {name=l35 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 480 560 3 1 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 640 1 1 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 540 0 0 {name=l36 lab=p1}
C {devices/lab_pin.sym} 480 660 0 0 {name=l37 lab=p1b}
C {devices/lab_pin.sym} 480 580 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 480 620 0 0 {name=l39 lab=vdd}
N 450 580 450 620 {}
N 450 400 450 580 {}
N 510 580 510 620 {}
C {devices/lab_pin.sym} 510 620 0 1 {name=l40 lab=vtrim}
