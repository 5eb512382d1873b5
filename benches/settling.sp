honedslew first integrator settling testbench, largest and half-scale steps from reset and running states

.include ../design/spice/honedslew.sp

.param tclk={1/32768}
.param tfirst=5u
.param step_cycle=6
.param long_cycles=3
.param tstep={tfirst+step_cycle*tclk}
.param tp2={tstep+0.5*tclk}
.param trelease={tstep-0.75*tclk}
.param trelease_running={tfirst+2.25*tclk}
.param tnormal={tstep+tclk-50n}
.param tlong={tstep+long_cycles*tclk-50n}
.param tbefore={tstep-50n}
.param tswitch={tstep-0.25*tclk}

* INTEGRATOR RIG
* A kit nfet across each Ci holds x1 at zero until it is released, because the power-up leaves a
* differential charge on Ci that the forced decisions never remove. The probe pins carry the current
* of one more boost output unit on each boost diode node of OTA1 (1 fF on about 20 fF), which
* reads the boost where the extracted core has no device names to save.
.subckt settling_rig vdd probe_a probe_b vss inp inn vrefp vrefn vcm ibias clk q reset
xbias vdd vss ibias ib1 ib2 bias
xclk vdd vss clk q p1 p1b p1d p1db p2 p2b p2d p2db selh selhb sell sellb bs clkgen
xint1 vdd vss inp inn sum1p sum1n x1p x1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
xota1 vdd vss sum1n sum1p x1p x1n vcm ib1 p1 p1b p2 p2b ota_core
xprobe_a probe_a xota1.xota.ya vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xprobe_b probe_b xota1.xota.yb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xint2 vdd vss x1p x1n sum2p sum2n x2p x2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xota2 vdd vss sum2n sum2p x2p x2n vcm ib2 p1 p1b p2 p2b ota2_core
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
vprobe_reset_a vdd probe_reset_a dc 0
vprobe_reset_b vdd probe_reset_b dc 0
vprobe_full_a vdd probe_full_a dc 0
vprobe_full_b vdd probe_full_b dc 0
vprobe_half_a vdd probe_half_a dc 0
vprobe_half_b vdd probe_half_b dc 0
iref_reset ibias_reset 0 pwl(0 0 2u 5n)
iref_full ibias_full 0 pwl(0 0 2u 5n)
iref_half ibias_half 0 pwl(0 0 2u 5n)
vrefp_source refp_source 0 dc 1.2
vrefn_source refn_source 0 dc 0.6
vcm_source cm_source 0 dc 0.9
rrefp refp_source vrefp 1k
rrefn refn_source vrefn 1k
rcm cm_source vcm 1k

* INPUTS
* reset: zero, then full scale for the step cycle
* full: half scale while running, then full scale
* half: half scale while running, then zero, so that the step is half of full scale
vinp_reset inp_reset_source 0 pwl(0 0.9 {tswitch} 0.9 {tswitch+5n} 1.2)
vinn_reset inn_reset_source 0 pwl(0 0.9 {tswitch} 0.9 {tswitch+5n} 0.6)
vinp_full inp_full_source 0 pwl(0 1.05 {tswitch} 1.05 {tswitch+5n} 1.2)
vinn_full inn_full_source 0 pwl(0 0.75 {tswitch} 0.75 {tswitch+5n} 0.6)
vinp_half inp_half_source 0 pwl(0 1.05 {tswitch} 1.05 {tswitch+5n} 0.9)
vinn_half inn_half_source 0 pwl(0 0.75 {tswitch} 0.75 {tswitch+5n} 0.9)
rinp_reset inp_reset_source inp_reset 10k
rinn_reset inn_reset_source inn_reset 10k
rinp_full inp_full_source inp_full 10k
rinn_full inn_full_source inn_full 10k
rinp_half inp_half_source inp_half 10k
rinn_half inn_half_source inn_half 10k

* CLOCK AND DECISIONS
* Every rig holds its clock and q low from the step cycle's p2 on, so x1 at the normal end of p2 and
* x1 three cycles later come from one run.
* reset: q high in odd cycles, so x1 steps from 0 to -0.3 V in the cycle before the step.
* running: the decisions of the ideal loop at half scale (1, 1, 1, 0), so x1 runs through -0.25,
* -0.5, -0.75 and 0 of full scale and stands at 0 before the step, after a step of 0.75.
vclk_source clk_source 0 pulse(0 {vdd} {tfirst} 5n 5n {tclk/2-5n} {tclk})
vgate gate 0 pwl(0 1 {tp2+10n} 1 {tp2+15n} 0)
bclk_held clk_held_source 0 v=v(clk_source)*v(gate)
rclk_held clk_held_source clk_held 1k
vq_reset q_reset_source 0 pulse(0 {vdd} {tfirst+tclk+100n} 5n 5n {tclk-10n} {2*tclk})
bq_reset q_reset_held 0 v=v(q_reset_source)*v(gate)
rq_reset q_reset_held q_reset 1k
vq_running q_running_source 0 pwl(0 0 {tfirst+100n} 0 {tfirst+105n} {vdd}
+ {tfirst+5*tclk+100n} {vdd} {tfirst+5*tclk+105n} 0)
rq_running q_running_source q_running 1k

* INTEGRATOR RESET
vreset reset 0 pwl(0 0 2u {vdd} {trelease} {vdd} {trelease+5n} 0)
vreset_running reset_running 0 pwl(0 0 2u {vdd} {trelease_running} {vdd} {trelease_running+5n} 0)

* TIME POINTS THROUGH THE STEP CYCLE'S EDGES
* An unconnected source with corners every 0.1 ns for 10 ns after each edge, so that the
* non-overlap gap and the bottom-plate order at the start of the measured p2 are resolved.
vedges edges 0 pwl(0 0
+ {tstep-0.5*tclk} 0 {tstep-0.5*tclk+0.1n} 1 {tstep-0.5*tclk+0.2n} 0 {tstep-0.5*tclk+0.3n} 1 {tstep-0.5*tclk+0.4n} 0 {tstep-0.5*tclk+0.5n} 1 {tstep-0.5*tclk+0.6n} 0 {tstep-0.5*tclk+0.7n} 1 {tstep-0.5*tclk+0.8n} 0 {tstep-0.5*tclk+0.9n} 1 {tstep-0.5*tclk+1n} 0
+ {tstep-0.5*tclk+1.5n} 1 {tstep-0.5*tclk+2n} 0 {tstep-0.5*tclk+2.5n} 1 {tstep-0.5*tclk+3n} 0 {tstep-0.5*tclk+3.5n} 1 {tstep-0.5*tclk+4n} 0 {tstep-0.5*tclk+4.5n} 1 {tstep-0.5*tclk+5n} 0 {tstep-0.5*tclk+5.5n} 1 {tstep-0.5*tclk+6n} 0 {tstep-0.5*tclk+7n} 1 {tstep-0.5*tclk+8n} 0 {tstep-0.5*tclk+9n} 1 {tstep-0.5*tclk+10n} 0
+ {tstep} 0 {tstep+0.1n} 1 {tstep+0.2n} 0 {tstep+0.3n} 1 {tstep+0.4n} 0 {tstep+0.5n} 1 {tstep+0.6n} 0 {tstep+0.7n} 1 {tstep+0.8n} 0 {tstep+0.9n} 1 {tstep+1n} 0
+ {tstep+1.5n} 1 {tstep+2n} 0 {tstep+2.5n} 1 {tstep+3n} 0 {tstep+3.5n} 1 {tstep+4n} 0 {tstep+4.5n} 1 {tstep+5n} 0 {tstep+5.5n} 1 {tstep+6n} 0 {tstep+7n} 1 {tstep+8n} 0 {tstep+9n} 1 {tstep+10n} 0
+ {tp2} 0 {tp2+0.1n} 1 {tp2+0.2n} 0 {tp2+0.3n} 1 {tp2+0.4n} 0 {tp2+0.5n} 1 {tp2+0.6n} 0 {tp2+0.7n} 1 {tp2+0.8n} 0 {tp2+0.9n} 1 {tp2+1n} 0
+ {tp2+1.5n} 1 {tp2+2n} 0 {tp2+2.5n} 1 {tp2+3n} 0 {tp2+3.5n} 1 {tp2+4n} 0 {tp2+4.5n} 1 {tp2+5n} 0 {tp2+5.5n} 1 {tp2+6n} 0 {tp2+7n} 1 {tp2+8n} 0 {tp2+9n} 1 {tp2+10n} 0)
redges edges 0 1meg

* RIGS
xreset vdd probe_reset_a probe_reset_b 0 inp_reset inn_reset vrefp vrefn vcm ibias_reset clk_held q_reset reset settling_rig
xfull vdd probe_full_a probe_full_b 0 inp_full inn_full vrefp vrefn vcm ibias_full clk_held q_running reset_running settling_rig
xhalf vdd probe_half_a probe_half_b 0 inp_half inn_half vrefp vrefn vcm ibias_half clk_held q_running reset_running settling_rig

.save v(xreset.x1p) v(xreset.x1n) v(xfull.x1p) v(xfull.x1n) v(xhalf.x1p) v(xhalf.x1n)
+ i(vprobe_reset_a) i(vprobe_reset_b) i(vprobe_full_a) i(vprobe_full_b) i(vprobe_half_a) i(vprobe_half_b) v(xreset.p2)

* ERROR AT THE END OF THE PHASE
.meas tran reset_end_p find v(xreset.x1p) at={tnormal}
.meas tran reset_end_n find v(xreset.x1n) at={tnormal}
.meas tran reset_final_p find v(xreset.x1p) at={tlong}
.meas tran reset_final_n find v(xreset.x1n) at={tlong}
.meas tran reset_before_p find v(xreset.x1p) at={tbefore}
.meas tran reset_before_n find v(xreset.x1n) at={tbefore}
.meas tran full_end_p find v(xfull.x1p) at={tnormal}
.meas tran full_end_n find v(xfull.x1n) at={tnormal}
.meas tran full_final_p find v(xfull.x1p) at={tlong}
.meas tran full_final_n find v(xfull.x1n) at={tlong}
.meas tran full_before_p find v(xfull.x1p) at={tbefore}
.meas tran full_before_n find v(xfull.x1n) at={tbefore}
.meas tran half_end_p find v(xhalf.x1p) at={tnormal}
.meas tran half_end_n find v(xhalf.x1n) at={tnormal}
.meas tran half_final_p find v(xhalf.x1p) at={tlong}
.meas tran half_final_n find v(xhalf.x1n) at={tlong}
.meas tran half_before_p find v(xhalf.x1p) at={tbefore}
.meas tran half_before_n find v(xhalf.x1n) at={tbefore}
.meas tran step_mv param='(reset_final_p-reset_final_n-reset_before_p+reset_before_n)*1e3'
.meas tran step_full_mv param='(full_final_p-full_final_n-full_before_p+full_before_n)*1e3'
.meas tran step_half_mv param='(half_final_p-half_final_n-half_before_p+half_before_n)*1e3'
.meas tran error_reset_mv param='abs(reset_end_p-reset_end_n-reset_final_p+reset_final_n)*1e3'
.meas tran error_full_mv param='abs(full_end_p-full_end_n-full_final_p+full_final_n)*1e3'
.meas tran error_half_mv param='abs(half_end_p-half_end_n-half_final_p+half_final_n)*1e3'
.meas tran error_mv param='max(error_reset_mv,max(error_full_mv,error_half_mv))'

.tran 20n {tlong+100n} 0 100n uic

.control
run
let x1_reset = v(xreset.x1p) - v(xreset.x1n)
let x1_full = v(xfull.x1p) - v(xfull.x1n)
let x1_half = v(xhalf.x1p) - v(xhalf.x1n)
* sixteen boost output units a side
let boost_reset = 16 * (i(vprobe_reset_a) + i(vprobe_reset_b))
let boost_full = 16 * (i(vprobe_full_a) + i(vprobe_full_b))
let boost_half = 16 * (i(vprobe_half_a) + i(vprobe_half_b))
let p2 = v(xreset.p2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settling.dat p2 x1_reset x1_full x1_half boost_reset boost_full boost_half
rusage time
quit
.endc

.end
