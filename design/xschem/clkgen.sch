v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -80 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -80 -160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 0 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 100 560 0 0 {name=p4 lab=q}
C {devices/opin.sym} 260 260 1 0 {name=p5 lab=p1}
C {devices/opin.sym} 440 200 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} 260 420 1 0 {name=p7 lab=p1d}
C {devices/opin.sym} 440 360 0 0 {name=p8 lab=p1db}
C {devices/opin.sym} 940 200 0 0 {name=p9 lab=p2}
C {devices/opin.sym} 760 260 1 0 {name=p10 lab=p2b}
C {devices/opin.sym} 940 360 0 0 {name=p11 lab=p2d}
C {devices/opin.sym} 760 420 1 0 {name=p12 lab=p2db}
C {devices/opin.sym} 940 560 0 0 {name=p13 lab=selh}
C {devices/opin.sym} 760 620 1 0 {name=p14 lab=selhb}
C {devices/opin.sym} 940 720 0 0 {name=p15 lab=sell}
C {devices/opin.sym} 760 780 1 0 {name=p16 lab=sellb}
C {devices/opin.sym} 440 560 0 0 {name=p17 lab=bs}
T {cells take vdd and vss by property} -100 -120 0 0 0.2 0.2 {}
T {CLOCK INPUT AND DELAY CHAIN} -100 -80 0 0 0.3 0.3 {}
N -80 0 -40 0 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {squares the 5 ns
input edge for
every phase gate} -40 40 0 0 0.2 0.2 {}
N 40 0 120 0 {}
C {devices/lab_wire.sym} 80 0 0 0 {name=l1 lab=c0b}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 160 0 0 0 {name=xdly1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 200 0 280 0 {}
C {devices/lab_wire.sym} 240 0 0 0 {name=l2 lab=d1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 320 0 0 0 {name=xdly2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 360 0 440 0 {}
C {devices/lab_wire.sym} 400 0 0 0 {name=l3 lab=d2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 480 0 0 0 {name=xdly3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 520 0 600 0 {}
C {devices/lab_wire.sym} 560 0 0 0 {name=l4 lab=d3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 640 0 0 0 {name=xdly4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 680 0 760 0 {}
C {devices/lab_wire.sym} 720 0 0 0 {name=l5 lab=d4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 0 0 0 {name=xdly5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 840 0 920 0 {}
C {devices/lab_wire.sym} 880 0 0 0 {name=l6 lab=d5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 960 0 0 0 {name=xdly6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1000 0 1080 0 {}
C {devices/lab_wire.sym} 1040 0 0 0 {name=l7 lab=c1b}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1120 0 0 0 {name=xdly7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1160 0 1240 0 {}
C {devices/lab_wire.sym} 1200 0 0 0 {name=l8 lab=d7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1280 0 0 0 {name=xdly8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1320 0 1380 0 {}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l9 lab=c2b}
T {clkdlybuf4s50_1 units, about 0.33 ns each at ff_hot
dlygate4sd3_1 fails the ss model check} 120 -70 0 0 0.2 0.2 {}
T {tap after 6, delayed falls 1.2 ns
behind at ff_hot. p2 falls slowly on
its long line, so five taps gave p2d
only 0.99 ns there.} 1000 40 0 0 0.2 0.2 {}
T {tap after 8
phase gap
over 2 ns at ff_hot} 1300 40 0 0 0.2 0.2 {}
T {PHASES} 60 130 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 160 200 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 100 180 0 0 {name=l10 lab=c0b}
C {devices/lab_pin.sym} 100 220 0 0 {name=l11 lab=c2b}
N 220 200 260 200 {}
N 260 200 300 200 {}
N 260 200 260 260 {}
C {sky130_stdcells/inv_1.sym} 340 200 0 0 {name=xp1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 380 200 440 200 {}
T {clk and late clk} 100 240 0 0 0.2 0.2 {}
T {complement 0.35 ns
behind at tt} 300 230 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 160 360 0 0 {name=xp1d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 100 340 0 0 {name=l12 lab=c1b}
C {devices/lab_pin.sym} 100 380 0 0 {name=l13 lab=c2b}
N 220 360 260 360 {}
N 260 360 300 360 {}
N 260 360 260 420 {}
C {sky130_stdcells/inv_1.sym} 340 360 0 0 {name=xp1db VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 380 360 440 360 {}
T {falls six taps
after p1} 100 400 0 0 0.2 0.2 {}
T {switch gates
of about 1 fF} 300 390 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 660 200 0 0 {name=xp2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 180 0 0 {name=l14 lab=c0b}
C {devices/lab_pin.sym} 600 220 0 0 {name=l15 lab=c2b}
N 720 200 760 200 {}
N 760 200 800 200 {}
N 760 200 760 260 {}
C {sky130_stdcells/inv_1.sym} 840 200 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 880 200 940 200 {}
T {neither clk
nor late clk} 600 240 0 0 0.2 0.2 {}
T {switch gates
of about 1 fF} 800 230 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 660 360 0 0 {name=xp2db VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 340 0 0 {name=l16 lab=c1b}
C {devices/lab_pin.sym} 600 380 0 0 {name=l17 lab=c2b}
N 720 360 760 360 {}
N 760 360 800 360 {}
N 760 360 760 420 {}
C {sky130_stdcells/inv_1.sym} 840 360 0 0 {name=xp2d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 880 360 940 360 {}
T {falls six taps
after p2} 600 400 0 0 0.2 0.2 {}
T {feeds the
select gates only} 800 390 0 0 0.2 0.2 {}
T {DAC SELECTS AND BITSTREAM} 60 490 0 0 0.3 0.3 {}
N 100 560 160 560 {}
C {sky130_stdcells/inv_1.sym} 200 560 0 0 {name=xqb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 240 560 300 560 {}
C {devices/lab_wire.sym} 270 560 0 0 {name=l19 lab=qb}
C {sky130_stdcells/inv_1.sym} 340 560 0 0 {name=xbs VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 380 560 440 560 {}
T {q changes in p1 while p2d is low,
so no select glitch} 100 600 0 0 0.2 0.2 {}
T {drives one
flip-flop D} 330 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 660 560 0 0 {name=xselhb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 540 0 0 {name=l20 lab=p2d}
C {devices/lab_pin.sym} 600 580 0 0 {name=l21 lab=q}
N 720 560 760 560 {}
N 760 560 800 560 {}
N 760 560 760 620 {}
C {sky130_stdcells/inv_1.sym} 840 560 0 0 {name=xselh VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 880 560 940 560 {}
C {sky130_stdcells/nand2_1.sym} 660 720 0 0 {name=xsellb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 700 0 0 {name=l22 lab=p2d}
C {devices/lab_pin.sym} 600 740 0 0 {name=l23 lab=qb}
N 720 720 760 720 {}
N 760 720 800 720 {}
N 760 720 760 780 {}
C {sky130_stdcells/inv_1.sym} 840 720 0 0 {name=xsell VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 880 720 940 720 {}
T {DAC gates of about 1 fF} 960 600 0 0 0.2 0.2 {}
