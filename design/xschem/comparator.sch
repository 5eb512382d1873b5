v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -420 0 0 {name=p1 lab=vdd}
N -420 -420 960 -420 {}
C {devices/iopin.sym} -420 160 0 0 {name=p2 lab=vss}
N -420 160 960 160 {}
C {devices/ipin.sym} -240 -60 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 240 -60 0 1 {name=p4 lab=inn}
C {devices/ipin.sym} -420 60 0 0 {name=p5 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 1 {name=M6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 1 {name=M4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 -60 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=M5 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -60 0 1 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=M1 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -120 -300 -140 -300 {}
C {devices/lab_pin.sym} -140 -180 0 0 {name=l2 sig_type=std_logic lab=vss}
N -120 -180 -140 -180 {}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
N -120 -60 -100 -60 {}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 120 -300 140 -300 {}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
N 120 -180 140 -180 {}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l6 sig_type=std_logic lab=vss}
N 120 -60 100 -60 {}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=vss}
N 0 60 20 60 {}
N -120 -330 -120 -420 {}
N 120 -330 120 -420 {}
N -120 -270 -120 -210 {}
N 120 -270 120 -210 {}
N -120 -150 -120 -90 {}
N 120 -150 120 -90 {}
N -120 -30 -120 0 {}
N -120 0 120 0 {}
N 120 0 120 -30 {}
N 0 0 0 30 {}
N 0 90 0 160 {}
N -240 -60 -160 -60 {}
N 160 -60 240 -60 {}
N -80 -300 -80 -180 {}
N 80 -300 80 -180 {}
N -80 -225 120 -225 {}
N -120 -255 80 -255 {}
C {devices/lab_wire.sym} -220 -255 0 0 {name=l8 sig_type=std_logic lab=lp}
C {devices/lab_wire.sym} 220 -240 0 0 {name=l9 sig_type=std_logic lab=ln}
C {devices/lab_wire.sym} -320 -120 0 0 {name=l10 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 320 -120 0 0 {name=l11 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 0 0 0 0 {name=l12 sig_type=std_logic lab=tail}
N -420 60 -40 60 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -300 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 -150 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 1 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -150 0 1 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
N -220 -300 -200 -300 {}
C {devices/lab_pin.sym} -300 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
N -320 -150 -300 -150 {}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 220 -300 200 -300 {}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 320 -150 300 -150 {}
N -220 -330 -220 -420 {}
N -320 -180 -320 -420 {}
N 220 -330 220 -420 {}
N 320 -180 320 -420 {}
N -220 -270 -220 -255 {}
N -220 -255 -120 -255 {}
N 220 -270 220 -240 {}
N 120 -240 220 -240 {}
N -320 -120 -120 -120 {}
N 320 -120 120 -120 {}
C {devices/lab_pin.sym} -260 -300 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l20 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 420 -150 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 440 -150 460 -150 {}
N 440 -180 440 -420 {}
N 440 -120 440 -90 {}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l23 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=M12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=M14 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 700 -300 720 -300 {}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 700 -200 720 -200 {}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 860 -300 880 -300 {}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
N 860 -200 880 -200 {}
N 700 -330 700 -420 {}
N 700 -170 700 160 {}
N 660 -300 660 -200 {}
N 620 -250 660 -250 {}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l28 sig_type=std_logic lab=lp}
N 700 -270 700 -230 {}
N 700 -250 760 -250 {}
C {devices/lab_pin.sym} 760 -250 0 1 {name=l29 sig_type=std_logic lab=set}
N 860 -330 860 -420 {}
N 860 -170 860 160 {}
N 820 -300 820 -200 {}
N 780 -250 820 -250 {}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l30 sig_type=std_logic lab=ln}
N 860 -270 860 -230 {}
N 860 -250 920 -250 {}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l31 sig_type=std_logic lab=reset}
C {sky130_stdcells/nor2_1.sym} 1100 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 1100 -120 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1000 -320 1040 -320 {}
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l32 sig_type=std_logic lab=reset}
N 1000 -140 1040 -140 {}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=l33 sig_type=std_logic lab=set}
N 1160 -300 1200 -300 {}
N 1200 -300 1200 -200 {}
N 1200 -200 1020 -200 {}
N 1020 -200 1020 -100 {}
N 1020 -100 1040 -100 {}
N 1160 -120 1220 -120 {}
N 1220 -120 1220 -250 {}
N 1220 -250 1020 -250 {}
N 1020 -250 1020 -280 {}
N 1020 -280 1040 -280 {}
N 1200 -300 1280 -300 {}
C {devices/opin.sym} 1280 -300 0 0 {name=p6 lab=q}
N 1220 -120 1280 -120 {}
C {devices/opin.sym} 1280 -120 0 0 {name=p7 lab=qb}
T {STRONGARM LATCH} -400 -520 0 0 0.3 0.3 {}
T {decides on the rising edge of clk (p1) and resets while clk is low} -400 -480 0 0 0.2 0.2 {}
T {latch L = 2, regenerates with a time constant of 1.2 to 2.2 ns,
so that every decision spans several simulator time steps} -140 -390 0 0 0.2 0.2 {}
T {input pair 1 / 0.15, offset
about 12 mV sigma, shaped by the loop} -440 0 0 0 0.2 0.2 {}
T {tail L = 3, slow integration builds the input
difference before the latch regenerates. The slow
common-mode fall also keeps the winning node
above 0.78 V at ss_cold (0.74 V with L = 0.5).} 60 90 0 0 0.2 0.2 {}
T {reset, L = 1 for low leakage
at ff_hot, all of p2 to reset} -660 -280 0 0 0.2 0.2 {}
T {tail held at vdd in reset,
so no node floats} 480 -110 0 0 0.2 0.2 {}
T {BUFFERS AND HOLD LATCH} 660 -520 0 0 0.3 0.3 {}
T {buffers switch at 0.62 to 0.68 V (weak pfet), so set and reset
never rise together while lp and ln fall in common. A lower
threshold costs gate area on lp and ln and raises the current.} 640 -405 0 0 0.2 0.2 {}
T {holds q through reset} 1040 -40 0 0 0.2 0.2 {}
