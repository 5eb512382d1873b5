honedslew first integrator settling testbench, largest step

.include ../design/spice/honedslew.sp

.param tclk={1/32768}
.param tfirst=5u
.param step_cycle=9
.param long_cycles=7
.param tstep={tfirst+step_cycle*tclk}
.param trelease={tstep-0.75*tclk}
.param tnormal={tstep+tclk-50n}
.param tlong={tstep+long_cycles*tclk-50n}

* INTEGRATOR RIG
* q comes from the testbench, so that the step is the largest one: u = +1 against v = -1.
* A kit nfet across each Ci holds x1 at zero until p1 of the cycle before the step, because the
* power-up leaves a differential charge on Ci that the forced decisions never remove.
.subckt settling_rig vdd vss inp inn vrefp vrefn vcm ibias clk q reset
xbias vdd vss ibias ib1 ib2 bias
xclk vdd vss clk q p1 p1b p1d p1db p2 p2b p2d p2db selh selhb sell sellb bs clkgen
xint1 vdd vss inp inn sum1p sum1n x1p x1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
xota1 vdd vss sum1n sum1p x1p x1n vcm ib1 p1 p1b p2 p2b ota_core
xint2 vdd vss x1p x1n sum2p sum2n x2p x2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xota2 vdd vss sum2n sum2p x2p x2n vcm ib2 p1 p1b p2 p2b ota_core
xcmp vdd vss x2p x2n p1 decision decisionb comparator
xload clk bs vss vss vdd vdd bs_registered sky130_fd_sc_hd__dfxtp_1
xw_x1p x1p vss wire_short
xw_x1n x1n vss wire_short
xw_sum1p sum1p vss wire_short
xw_sum1n sum1n vss wire_short
xresetp sum1p reset x1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetn sum1n reset x1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends settling_rig

* SUPPLY, BIAS AND REFERENCES
vsupply vdd 0 pwl(0 0 2u {vdd})
iref_normal ibias_normal 0 pwl(0 0 2u 5n)
iref_long ibias_long 0 pwl(0 0 2u 5n)
vrefp_source refp_source 0 dc 1.2
vrefn_source refn_source 0 dc 0.6
vcm_source cm_source 0 dc 0.9
rrefp refp_source vrefp 1k
rrefn refn_source vrefn 1k
rcm cm_source vcm 1k

* INPUT, ZERO THEN FULL SCALE FOR THE STEP CYCLE
vinp_source inp_source 0 pwl(0 0.9 {tstep-tclk/4} 0.9 {tstep-tclk/4+5n} 1.2)
vinn_source inn_source 0 pwl(0 0.9 {tstep-tclk/4} 0.9 {tstep-tclk/4+5n} 0.6)
rinp inp_source inp 10k
rinn inn_source inn 10k

* CLOCK AND DECISIONS
* q is high in even cycles, so x1 walks between 0 and -0.3 V and stands at -0.3 V before the step.
* The long copy has its clock and q held low from the step cycle's p2 on.
vclk_source clk_source 0 pulse(0 {vdd} {tfirst} 5n 5n {tclk/2-5n} {tclk})
vq_source q_source 0 pulse(0 {vdd} {tfirst+100n} 5n 5n {tclk-10n} {2*tclk})
vgate gate 0 pwl(0 1 {tstep+tclk/2+10n} 1 {tstep+tclk/2+15n} 0)
bclk_long clk_long_source 0 v=v(clk_source)*v(gate)
bq_long q_long_source 0 v=v(q_source)*v(gate)
rclk_normal clk_source clk_normal 1k
rclk_long clk_long_source clk_long 1k
rq_normal q_source q_normal 1k
rq_long q_long_source q_long 1k

* INTEGRATOR RESET, RELEASED IN P1 OF THE CYCLE BEFORE THE STEP
vreset reset 0 pwl(0 0 2u {vdd} {trelease} {vdd} {trelease+5n} 0)

* NORMAL PHASE AND LONG PHASE
xnormal vdd 0 inp inn vrefp vrefn vcm ibias_normal clk_normal q_normal reset settling_rig
xlong vdd 0 inp inn vrefp vrefn vcm ibias_long clk_long q_long reset settling_rig

.save v(xnormal.x1p) v(xnormal.x1n) v(xlong.x1p) v(xlong.x1n)
.tran 20n {tlong+100n} 0 100n uic

* ERROR AT THE END OF THE NORMAL PHASE
.meas tran p_normal find v(xnormal.x1p) at={tnormal}
.meas tran n_normal find v(xnormal.x1n) at={tnormal}
.meas tran p_final find v(xlong.x1p) at={tlong}
.meas tran n_final find v(xlong.x1n) at={tlong}
.meas tran p_before find v(xnormal.x1p) at={tstep-50n}
.meas tran n_before find v(xnormal.x1n) at={tstep-50n}
.meas tran step_mv param='(p_final-n_final-p_before+n_before)*1e3'
.meas tran error_mv param='abs(p_normal-n_normal-p_final+n_final)*1e3'

.end
