v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1860 -460 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1980 40 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 240 -160 0 1 {name=p4 lab=inn}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 300 -280 0 1 {name=p6 lab=outn}
C {devices/iopin.sym} -260 -80 0 1 {name=p7 lab=ib}
C {devices/ipin.sym} -1860 -600 0 0 {name=p8 lab=vctrl}
C {devices/opin.sym} 440 280 0 0 {name=p9 lab=vtrim}
C {devices/ipin.sym} -1860 -560 0 0 {name=p10 lab=p1}
N -1860 -460 1860 -460 {}
N -1980 40 1980 40 {}
T {OTA CORE} -120 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -400 0 0 {name=MPDA L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -400 0 1 {name=l1 lab=vdd}
T {28 um2, L 4 for gain} -130 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -400 0 1 {name=MPOA L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -400 0 0 {name=l2 lab=vdd}
T {B = 1, 28 um2} -470 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -920 -400 0 1 {name=MPXA L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -940 -400 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -900 -400 0 1 {name=l4 lab=da}
T {cross branch, 28 um2} -1050 -360 0 0 0.2 0.2 {}
N -140 -430 -140 -460 {}
N -360 -430 -360 -460 {}
N -940 -430 -940 -460 {}
N -320 -400 -240 -400 {}
N -240 -400 -180 -400 {}
N -240 -400 -240 -330 {}
N -240 -330 -140 -330 {}
N -140 -370 -140 -330 {}
N -140 -330 -140 -190 {}
C {devices/lab_wire.sym} -140 -260 0 0 {name=l5 lab=da}
C {sky130_fd_pr/nfet_01v8.sym} -160 -160 0 0 {name=M1A L=7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -160 0 1 {name=l6 lab=vss}
N -240 -160 -180 -160 {}
T {28 um2, offset} -130 -230 0 0 0.2 0.2 {}
N -140 -130 -140 -100 {}
N -140 -100 0 -100 {}
N 0 -100 140 -100 {}
N 0 -100 0 -70 {}
C {devices/lab_wire.sym} -60 -100 0 0 {name=l7 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -40 0 0 {name=MT[4:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l8 lab=vss}
N 0 -10 0 40 {}
T {tail 5 x ib, 25 nA} 20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -40 0 1 {name=MB[1:0] L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -40 0 0 {name=l9 lab=vss}
N -200 -10 -200 40 {}
N -160 -40 -100 -40 {}
N -100 -40 -40 -40 {}
N -200 -70 -200 -80 {}
N -200 -80 -100 -80 {}
N -100 -80 -100 -40 {}
N -200 -80 -260 -80 {}
T {ib diode, 5 nA
two half units, 2 um in all
keeps the tail ratio of 5} -260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 -160 0 0 {name=MCB L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -360 -160 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l11 lab=vtrim}
T {cascode, 0.2 V under it at idle
W 40 keeps 77 mV at the boost peak, ss_cold} -350 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -40 0 0 {name=MNMB[1:0] L=7 W=1.77 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -40 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l13 lab=xb}
T {fixed 7/8 of sink, two fingers as drawn
W trimmed for balance on the extracted core} -420 60 0 0 0.2 0.2 {}
N -360 -370 -360 -280 {}
N -360 -280 -360 -190 {}
N -360 -280 -300 -280 {}
N -360 -130 -360 -70 {}
C {devices/lab_wire.sym} -360 -100 0 0 {name=l14 lab=mb}
N -360 -10 -360 40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -160 0 0 {name=MSCB L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -560 -160 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -600 -160 0 0 {name=l16 lab=vctrl}
T {cmfb steering
lvt for headroom} -550 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -40 0 0 {name=MNSB[1:0] L=7 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -40 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -600 -40 0 0 {name=l18 lab=xb}
T {steered 1/4
half kept, a steered half cost power} -620 60 0 0 0.2 0.2 {}
N -560 -190 -560 -280 {}
N -560 -280 -360 -280 {}
N -560 -130 -560 -100 {}
N -560 -100 -560 -70 {}
C {devices/lab_wire.sym} -560 -85 0 0 {name=l19 lab=sb}
N -560 -10 -560 40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -740 -160 0 0 {name=MSTB L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -720 -160 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -760 -160 0 0 {name=l21 lab=vtrim}
T {dump to vdd} -710 -250 0 0 0.2 0.2 {}
N -720 -190 -720 -460 {}
N -720 -130 -720 -100 {}
N -720 -100 -560 -100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -960 -160 0 0 {name=MXCA L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -940 -160 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -980 -160 0 0 {name=l23 lab=vtrim}
T {matches sink vds} -1050 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -920 -40 0 1 {name=MNXA[1:0] L=7 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -940 -40 0 0 {name=l24 lab=vss}
T {28 um2
diode through cascode} -1000 60 0 0 0.2 0.2 {}
N -940 -370 -940 -280 {}
N -940 -280 -940 -190 {}
C {devices/lab_wire.sym} -940 -320 0 0 {name=l25 lab=xa}
N -900 -40 -860 -40 {}
N -860 -40 -860 -280 {}
N -860 -280 -940 -280 {}
N -940 -130 -940 -70 {}
C {devices/lab_wire.sym} -940 -100 0 0 {name=l26 lab=ka}
N -940 -10 -940 40 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -400 0 1 {name=MPDB L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l27 lab=vdd}
T {28 um2, L 4 for gain} 30 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MPOB L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l28 lab=vdd}
T {B = 1, 28 um2} 370 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -400 0 0 {name=MPXB L=4 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l30 lab=db}
T {cross branch, 28 um2} 950 -360 0 0 0.2 0.2 {}
N 140 -430 140 -460 {}
N 360 -430 360 -460 {}
N 940 -430 940 -460 {}
N 320 -400 240 -400 {}
N 240 -400 180 -400 {}
N 240 -400 240 -330 {}
N 240 -330 140 -330 {}
N 140 -370 140 -330 {}
N 140 -330 140 -190 {}
C {devices/lab_wire.sym} 140 -260 0 1 {name=l31 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 160 -160 0 1 {name=M1B L=7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l32 lab=vss}
N 180 -160 240 -160 {}
T {28 um2, offset} 50 -230 0 0 0.2 0.2 {}
N 140 -130 140 -100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -160 0 1 {name=MCA L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l34 lab=vtrim}
T {cascode, as MCB} 240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -40 0 1 {name=MNMA[1:0] L=7 W=1.77 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l36 lab=xa}
T {fixed 7/8 of sink, two fingers as drawn
W trimmed for balance on the extracted core} 300 60 0 0 0.2 0.2 {}
N 360 -370 360 -280 {}
N 360 -280 360 -190 {}
N 360 -280 300 -280 {}
N 360 -130 360 -70 {}
C {devices/lab_wire.sym} 360 -100 0 1 {name=l37 lab=ma}
N 360 -10 360 40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -160 0 1 {name=MSCA L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l39 lab=vctrl}
T {cmfb steering
lvt for headroom} 470 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -40 0 1 {name=MNSA[1:0] L=7 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l41 lab=xa}
T {steered 1/4
half kept, a steered half cost power} 540 60 0 0 0.2 0.2 {}
N 560 -190 560 -280 {}
N 560 -280 360 -280 {}
N 560 -130 560 -100 {}
N 560 -100 560 -70 {}
C {devices/lab_wire.sym} 560 -85 0 1 {name=l42 lab=sa}
N 560 -10 560 40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -160 0 1 {name=MSTA L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 760 -160 0 1 {name=l44 lab=vtrim}
T {dump to vdd} 650 -250 0 0 0.2 0.2 {}
N 720 -190 720 -460 {}
N 720 -130 720 -100 {}
N 720 -100 560 -100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -160 0 1 {name=MXCB L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l46 lab=vtrim}
T {matches sink vds} 950 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 0 0 {name=MNXB[1:0] L=7 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -40 0 1 {name=l47 lab=vss}
T {28 um2
diode through cascode} 860 60 0 0 0.2 0.2 {}
N 940 -370 940 -280 {}
N 940 -280 940 -190 {}
C {devices/lab_wire.sym} 940 -320 0 1 {name=l48 lab=xb}
N 900 -40 860 -40 {}
N 860 -40 860 -280 {}
N 860 -280 940 -280 {}
N 940 -130 940 -70 {}
C {devices/lab_wire.sym} 940 -100 0 1 {name=l49 lab=kb}
N 940 -10 940 40 {}
T {SENSE A, EXCESS OF INP OVER INN} -1960 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1780 -400 0 1 {name=MPA L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -400 0 0 {name=l50 lab=vdd}
T {12 um2, edge spread} -1960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1660 -400 0 0 {name=MPAM L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1640 -400 0 1 {name=l51 lab=vdd}
T {12 um2
subtraction mirror} -1630 -360 0 0 0.2 0.2 {}
N -1800 -430 -1800 -460 {}
N -1640 -430 -1640 -460 {}
N -1760 -400 -1720 -400 {}
N -1720 -400 -1680 -400 {}
N -1720 -400 -1720 -330 {}
N -1720 -330 -1800 -330 {}
N -1800 -370 -1800 -330 {}
N -1800 -330 -1800 -250 {}
N -1800 -250 -1800 -190 {}
C {devices/lab_wire.sym} -1800 -290 0 0 {name=l52 lab=pa}
C {sky130_fd_pr/pfet_01v8.sym} -1460 -400 0 1 {name=MDA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -400 0 0 {name=l53 lab=vdd}
T {takes the excess only
small, xas falls from the rail
at the start of each boost} -1600 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1340 -400 0 0 {name=MDOA[2:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1320 -400 0 1 {name=l54 lab=vdd}
T {excess x 3} -1310 -360 0 0 0.2 0.2 {}
N -1480 -430 -1480 -460 {}
C {devices/lab_pin.sym} -1320 -430 0 1 {name=l320 lab=sda}
N -1440 -400 -1400 -400 {}
N -1400 -400 -1360 -400 {}
N -1400 -400 -1400 -330 {}
N -1400 -330 -1480 -330 {}
N -1480 -370 -1480 -330 {}
N -1480 -330 -1480 -300 {}
N -1480 -300 -1640 -300 {}
N -1640 -370 -1640 -300 {}
N -1640 -300 -1640 -190 {}
C {devices/lab_wire.sym} -1560 -300 0 0 {name=l55 lab=xas}
C {sky130_fd_pr/nfet_01v8.sym} -1820 -160 0 0 {name=MA2 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -160 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} -1840 -160 0 0 {name=l57 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} -1620 -160 0 1 {name=MA1 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1640 -160 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} -1600 -160 0 1 {name=l59 lab=inp}
T {pair, 12 um2
edge spread} -1770 -250 0 0 0.2 0.2 {}
N -1800 -130 -1800 -100 {}
N -1800 -100 -1720 -100 {}
N -1720 -100 -1640 -100 {}
N -1640 -100 -1640 -130 {}
N -1720 -100 -1720 -70 {}
C {devices/lab_wire.sym} -1680 -100 0 0 {name=l60 lab=ta}
C {sky130_fd_pr/nfet_01v8.sym} -1740 -40 0 0 {name=MSAT[1:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1720 -40 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} -1760 -40 0 0 {name=l62 lab=ib}
N -1720 -10 -1720 40 {}
T {sense tail 10 nA} -1780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1940 -40 0 0 {name=MKA L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1920 -40 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -1960 -40 0 0 {name=l64 lab=ib}
N -1920 -70 -1920 -250 {}
N -1920 -250 -1800 -250 {}
N -1920 -10 -1920 40 {}
T {keep-alive
sets the 10 mV edge} -1980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1460 -40 0 0 {name=MOFFA L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1440 -40 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} -1480 -40 0 0 {name=l66 lab=ib}
N -1440 -70 -1440 -130 {}
N -1440 -130 -1320 -130 {}
N -1440 -10 -1440 40 {}
T {pull-off 0.5 nA} -1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -40 0 1 {name=MBDA L=0.25 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1320 -40 0 0 {name=l67 lab=vss}
N -1320 -370 -1320 -130 {}
N -1320 -130 -1320 -100 {}
N -1320 -100 -1320 -70 {}
C {devices/lab_wire.sym} -1320 -250 0 0 {name=l68 lab=ya}
N -1280 -40 -1240 -40 {}
N -1240 -40 -1180 -40 {}
N -1240 -40 -1240 -100 {}
N -1240 -100 -1320 -100 {}
N -1320 -10 -1320 40 {}
T {boost diode} -1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -40 0 0 {name=MBOA[15:0] L=0.25 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -40 0 1 {name=l69 lab=vss}
N -1140 -70 -1140 -120 {}
C {devices/lab_pin.sym} -1140 -120 0 1 {name=l70 lab=tail}
N -1140 -10 -1140 40 {}
T {boost x 12 as 16 units of 3/4 the diode
the slew ends by 3 us, more costs power
and p2 margin at ff_hot, short for a light gate} -1200 60 0 0 0.2 0.2 {}
T {SENSE B, EXCESS OF INN OVER INP} 1300 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -400 0 0 {name=MPB L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -400 0 1 {name=l71 lab=vdd}
T {12 um2, edge spread} 1830 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -400 0 1 {name=MPBM L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=l72 lab=vdd}
T {12 um2
subtraction mirror} 1540 -360 0 0 0.2 0.2 {}
N 1800 -430 1800 -460 {}
N 1640 -430 1640 -460 {}
N 1760 -400 1720 -400 {}
N 1720 -400 1680 -400 {}
N 1720 -400 1720 -330 {}
N 1720 -330 1800 -330 {}
N 1800 -370 1800 -330 {}
N 1800 -330 1800 -250 {}
N 1800 -250 1800 -190 {}
C {devices/lab_wire.sym} 1800 -290 0 1 {name=l73 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -400 0 0 {name=MDB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -400 0 1 {name=l74 lab=vdd}
T {takes the excess only
small, xbs falls from the rail} 1500 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -400 0 1 {name=MDOB[2:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l75 lab=vdd}
T {excess x 3} 1230 -360 0 0 0.2 0.2 {}
N 1480 -430 1480 -460 {}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l321 lab=sdb}
N 1440 -400 1400 -400 {}
N 1400 -400 1360 -400 {}
N 1400 -400 1400 -330 {}
N 1400 -330 1480 -330 {}
N 1480 -370 1480 -330 {}
N 1480 -330 1480 -300 {}
N 1480 -300 1640 -300 {}
N 1640 -370 1640 -300 {}
N 1640 -300 1640 -190 {}
C {devices/lab_wire.sym} 1560 -300 0 1 {name=l76 lab=xbs}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -160 0 1 {name=MB2 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1840 -160 0 1 {name=l78 lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -160 0 0 {name=MB1 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=l80 lab=inn}
T {pair, 12 um2
edge spread} 1680 -250 0 0 0.2 0.2 {}
N 1800 -130 1800 -100 {}
N 1800 -100 1720 -100 {}
N 1720 -100 1640 -100 {}
N 1640 -100 1640 -130 {}
N 1720 -100 1720 -70 {}
C {devices/lab_wire.sym} 1680 -100 0 1 {name=l81 lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -40 0 1 {name=MSBT[1:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1760 -40 0 1 {name=l83 lab=ib}
N 1720 -10 1720 40 {}
T {sense tail 10 nA} 1660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -40 0 1 {name=MKB L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1960 -40 0 1 {name=l85 lab=ib}
N 1920 -70 1920 -250 {}
N 1920 -250 1800 -250 {}
N 1920 -10 1920 40 {}
T {keep-alive
sets the 10 mV edge} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -40 0 1 {name=MOFFB L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l87 lab=ib}
N 1440 -70 1440 -130 {}
N 1440 -130 1320 -130 {}
N 1440 -10 1440 40 {}
T {pull-off 0.5 nA} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MBDB L=0.25 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l88 lab=vss}
N 1320 -370 1320 -130 {}
N 1320 -130 1320 -100 {}
N 1320 -100 1320 -70 {}
C {devices/lab_wire.sym} 1320 -250 0 1 {name=l89 lab=yb}
N 1280 -40 1240 -40 {}
N 1240 -40 1180 -40 {}
N 1240 -40 1240 -100 {}
N 1240 -100 1320 -100 {}
N 1320 -10 1320 40 {}
T {boost diode} 1260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -40 0 1 {name=MBOB[15:0] L=0.25 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l90 lab=vss}
N 1140 -70 1140 -120 {}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l91 lab=tail}
N 1140 -10 1140 40 {}
T {boost x 12, as MBOA} 1080 60 0 0 0.2 0.2 {}
T {TRIM BIAS REPLICA} 60 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 1 {name=MR1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 200 0 0 {name=l92 lab=vdd}
T {replica mirror input} -80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 200 0 0 {name=MR2 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 200 0 1 {name=l93 lab=vdd}
T {about 1 nA into MR3} 320 230 0 0 0.2 0.2 {}
N 100 170 100 140 {}
N 100 140 300 140 {}
N 300 140 300 170 {}
C {devices/lab_pin.sym} 100 140 0 0 {name=l94 lab=vdd}
N 140 200 200 200 {}
N 200 200 260 200 {}
N 200 200 200 260 {}
N 200 260 100 260 {}
N 100 230 100 260 {}
N 100 260 100 330 {}
C {devices/lab_wire.sym} 100 300 0 0 {name=l95 lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 120 360 0 1 {name=MR0 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 360 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 140 360 0 1 {name=l97 lab=ib}
T {1 nA from ib} -40 400 0 0 0.2 0.2 {}
N 300 230 300 280 {}
N 300 280 300 330 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 1 {name=MR3 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 360 0 0 {name=l98 lab=vss}
N 340 360 380 360 {}
N 380 360 380 280 {}
N 380 280 300 280 {}
N 380 280 440 280 {}
T {dense std diode
sets vtrim} 360 400 0 0 0.2 0.2 {}
N 100 390 100 420 {}
N 100 420 300 420 {}
N 300 420 300 390 {}
C {devices/lab_pin.sym} 100 420 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1400 200 0 0 {name=MGA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1420 200 0 0 {name=l200 lab=p1}
C {devices/lab_pin.sym} -1380 170 0 1 {name=l201 lab=ya}
C {devices/lab_pin.sym} -1380 200 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} -1380 230 0 1 {name=l203 lab=vss}
T {boost gate
shorts ya while p1 is high
so the boost acts in p2 alone} -1520 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 1 {name=MGB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l204 lab=p1}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l205 lab=yb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l207 lab=vss}
T {boost gate} 1300 260 0 0 0.2 0.2 {}
T {SENSE RESET IN P1} -1760 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1700 200 0 0 {name=MSXA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1720 200 0 0 {name=l300 lab=p1}
C {devices/lab_pin.sym} -1680 170 0 1 {name=l301 lab=xas}
C {devices/lab_pin.sym} -1680 200 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} -1680 230 0 1 {name=l303 lab=kxa}
C {sky130_fd_pr/nfet_01v8.sym} -1700 330 0 0 {name=MKXA L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1720 330 0 0 {name=l304 lab=ib}
C {devices/lab_pin.sym} -1680 300 0 1 {name=l305 lab=kxa}
C {devices/lab_pin.sym} -1680 330 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} -1680 360 0 1 {name=l307 lab=vss}
T {about 4 nA in p1 only, 3 nA of it through MDA
over the 1 nA keep-alive of pa, so xas starts
every p2 at the edge of conduction whatever
the previous phase left, through about 36 fF of wiring} -1940 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 1 {name=MSXB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l308 lab=p1}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l309 lab=xbs}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l311 lab=kxb}
C {sky130_fd_pr/nfet_01v8.sym} 1700 330 0 1 {name=MKXB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l312 lab=ib}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l313 lab=kxb}
C {devices/lab_pin.sym} 1680 330 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l315 lab=vss}
T {same for xbs} 1600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 300 0 0 {name=MSDA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1120 300 0 0 {name=l322 lab=p1}
C {devices/lab_pin.sym} -1080 270 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} -1080 300 0 1 {name=l324 lab=vdd}
C {devices/lab_pin.sym} -1080 330 0 1 {name=l325 lab=sda}
T {excess mirror supply, off in p1
so the reset current is not copied
W 1 for a small drop at the boost peak} -1180 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 1 {name=MSDB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l326 lab=p1}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l329 lab=sdb}
T {as MSDA} 1040 370 0 0 0.2 0.2 {}
