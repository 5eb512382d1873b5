honedslew modulator testbench, whole macro from a supply ramp

.include ../design/spice/honedslew.sp

.param input_fs=0
.param tclk={1/32768}
.param tfirst=5u
.param tstart={tfirst+32*tclk}
.param tend={tfirst+288*tclk}

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 2u {vdd})
iref ibias 0 pwl(0 0 2u 5n)

* REFERENCES THROUGH 1 KOHM
vrefp_source refp_source 0 dc 1.2
vrefn_source refn_source 0 dc 0.6
vcm_source cm_source 0 dc 0.9
rrefp refp_source vrefp 1k
rrefn refn_source vrefn 1k
rcm cm_source vcm 1k

* INPUT THROUGH 10 KOHM PER SIDE
vinp_source inp_source 0 dc {0.9+0.3*input_fs}
vinn_source inn_source 0 dc {0.9-0.3*input_fs}
rinp inp_source inp 10k
rinn inn_source inn 10k

* CLOCK, 5 NS EDGES
vclk_source clk_source 0 pulse(0 {vdd} {tfirst} 5n 5n {tclk/2-5n} {tclk})
rclk clk_source clk 1k

* TIME POINTS AT THE CLOCK CORNERS
* ngspice drops a corner of the long periodic clock now and then (the end of the rising edge of cycle 64 in
* every run of this bench), and one time step of 5 to 18 ns then covers the clock edge and the decision.
* This unconnected source sets the same four corners from another start, so that every edge begins with
* short steps.
vcorners corners 0 pulse(0 1 {tfirst+5n} {tclk/2-5n} {tclk/2-5n} 5n {tclk})

* DEVICE UNDER TEST, ONE SUPPLY NET
xdut vdd vdd vdd vdd vdd vdd 0 inp inn vrefp vrefn vcm ibias clk bs honedslew_core
.probe I(xdut,1) I(xdut,2) I(xdut,3) I(xdut,4) I(xdut,5) I(xdut,6)

* bitstream into a flip-flop input
xload clk bs 0 0 vdd vdd bs_registered sky130_fd_sc_hd__dfxtp_1

* comparator latch starts with q low
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(clk) v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)
+ i(xdut:vdd_bias) i(xdut:vdd_ota1) i(xdut:vdd_ota2) i(xdut:vdd_int) i(xdut:vdd_cmp) i(xdut:vdd_clk)

* SUPPLY CURRENT OF EACH BLOCK, CYCLES 32 TO 288
.meas tran i_bias avg i(xdut:vdd_bias) from={tstart} to={tend}
.meas tran i_ota1 avg i(xdut:vdd_ota1) from={tstart} to={tend}
.meas tran i_ota2 avg i(xdut:vdd_ota2) from={tstart} to={tend}
.meas tran i_int avg i(xdut:vdd_int) from={tstart} to={tend}
.meas tran i_cmp avg i(xdut:vdd_cmp) from={tstart} to={tend}
.meas tran i_clk avg i(xdut:vdd_clk) from={tstart} to={tend}
.meas tran current_bias_na param='i_bias*1e9'
.meas tran current_ota1_na param='i_ota1*1e9'
.meas tran current_ota2_na param='i_ota2*1e9'
.meas tran current_int_na param='i_int*1e9'
.meas tran current_cmp_na param='i_cmp*1e9'
.meas tran current_clk_na param='i_clk*1e9'
.meas tran power_uw param='vdd*(i_bias+i_ota1+i_ota2+i_int+i_cmp+i_clk)*1e6'

.control
* The stop time is tend + 1 us written out, because control commands do not read .param.
* rusage prints the run's own CPU time, and quit at the end keeps batch mode from measuring a second time.
* Plain trapezoidal integration leaves the logic nodes ringing after every edge, and across the microsecond
* steps of a quiet phase a latch carrying that ringing can land in its other state. xmu 0.4 blends in a
* fifth of backward Euler, which damps the ringing within a few steps at the same run time.
option xmu=0.4
tran 20n 8795.0625u 0 1u uic
let clk = v(clk)
let bs = v(bs)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vcm = v(vcm)
let iota1 = i(xdut:vdd_ota1)
let iota2 = i(xdut:vdd_ota2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata modulator.dat clk bs x1p x1n x2p x2n vcm iota1 iota2
rusage time accept rejected traniter
quit
.endc

.end
