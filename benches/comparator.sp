honedslew comparator testbench, buffer margin and decisions, clocked by the clock generator

.include ../design/spice/honedslew.sp

.param tclk={1/32768}
.param tfirst=5u

* SUPPLY AND REFERENCES
vsupply vdd 0 pwl(0 0 2u {vdd})
vrefp_source refp_source 0 dc 1.2
vrefn_source refn_source 0 dc 0.6
vcm_source cm_source 0 dc 0.9
rrefp refp_source vrefp 1k
rrefn refn_source vrefn 1k
rcm cm_source vcm 1k

* CLOCK, 5 NS EDGES
vclk_source clk_source 0 pulse(0 {vdd} {tfirst} 5n 5n {tclk/2-5n} {tclk})
rclk clk_source clk 1k

* X2-LIKE INPUT
* The level steps 1 us into each p2, so that x2 has settled when p1 rises. Each side has the second
* integrator's load capacitor (CL2, 22.21 um square) and the wire load of x2, and 100 kOhm stands in
* for the held OTA's output. Cycles: +3 mV, -3 mV, -3 mV, +3 mV, +300 mV, -300 mV, +30 mV, -30 mV.
.param tstep={tfirst+tclk/2+1u}
vlevel level 0 pwl(0 0.003
+ {tstep} 0.003 {tstep+5n} -0.003
+ {tstep+tclk} -0.003 {tstep+tclk+5n} -0.003
+ {tstep+2*tclk} -0.003 {tstep+2*tclk+5n} 0.003
+ {tstep+3*tclk} 0.003 {tstep+3*tclk+5n} 0.3
+ {tstep+4*tclk} 0.3 {tstep+4*tclk+5n} -0.3
+ {tstep+5*tclk} -0.3 {tstep+5*tclk+5n} 0.03
+ {tstep+6*tclk} 0.03 {tstep+6*tclk+5n} -0.03)
einp x2p_source cm_source level 0 0.5
einn x2n_source cm_source level 0 -0.5
rx2p x2p_source x2p 100k
rx2n x2n_source x2n 100k
xclp x2p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1
xcln x2n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1
xw_x2p x2p 0 wire_short
xw_x2n x2n 0 wire_short

* COMPARATOR AND ITS CLOCK, AS IN THE MACRO
xclk vdd 0 clk q p1 p1b p1d p1db p2 p2b p2d p2db selh selhb sell sellb bs clkgen
vcmp_supply vdd vdd_cmp dc 0
xcmp vdd_cmp 0 x2p x2n p1 q qb comparator
xload clk bs 0 0 vdd vdd bs_registered sky130_fd_sc_hd__dfxtp_1
xw_q q 0 wire_short
xw_p1 p1 0 wire_long
xw_p1b p1b 0 wire_long
xw_p1d p1d 0 wire_long
xw_p1db p1db 0 wire_long
xw_p2 p2 0 wire_long
xw_p2b p2b 0 wire_long
xw_selh selh 0 wire_long
xw_selhb selhb 0 wire_long
xw_sell sell 0 wire_long
xw_sellb sellb 0 wire_long

* PHASE LOADS OF THE INTEGRATORS, QUIET
* The switches of both integrators load the phases with their own gates. The p1 switches of the two OTA
* cores (six minimum nfet gates each) are one kit nfet of twelve times the width here, because the extracted
* cores would set the run time.
xint1 vdd 0 cm_source cm_source cm_source cm_source cm_source cm_source vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
xint2 vdd 0 cm_source cm_source cm_source cm_source cm_source cm_source vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xcore_p1 cm_source p1 cm_source 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* TIME POINTS THROUGH EACH DECISION
* Corners at least every 100 ps from 1 ns before each rising clock edge to 24 ns after it, so that the
* latch regenerates over many short steps.
vfine0 fine0 0 pulse(0 1 {tfirst-1n} 100p 1p 99p 200p 125)
vfine1 fine1 0 pulse(0 1 {tfirst+tclk-1n} 100p 1p 99p 200p 125)
vfine2 fine2 0 pulse(0 1 {tfirst+2*tclk-1n} 100p 1p 99p 200p 125)
vfine3 fine3 0 pulse(0 1 {tfirst+3*tclk-1n} 100p 1p 99p 200p 125)
vfine4 fine4 0 pulse(0 1 {tfirst+4*tclk-1n} 100p 1p 99p 200p 125)
vfine5 fine5 0 pulse(0 1 {tfirst+5*tclk-1n} 100p 1p 99p 200p 125)
vfine6 fine6 0 pulse(0 1 {tfirst+6*tclk-1n} 100p 1p 99p 200p 125)
vfine7 fine7 0 pulse(0 1 {tfirst+7*tclk-1n} 100p 1p 99p 200p 125)

* BUFFER THRESHOLDS
* A second comparator rests in reset (clock low) on its own supply while its latch nodes are forced.
* Its buffer outputs cross vdd/2 only if the forced nodes reach them, so a lost connection fails the measure.
vprobe_supply vdd_probe 0 dc {vdd}
vforce force 0 dc 0
xprobe vdd_probe 0 cm_source cm_source 0 probe_q probe_qb comparator
vforce_lp xprobe.lp force dc 0
vforce_ln xprobe.ln force dc 0

.ic v(q)=0 v(qb)={vdd}

.save v(p1) v(q) v(level) v(xcmp.lp) v(xcmp.ln) v(xprobe.set) v(xprobe.reset) v(force) v(vdd_probe) i(vcmp_supply)

.control
* THRESHOLD OF EACH BUFFER, WHERE ITS OUTPUT CROSSES VDD/2
dc vforce 0 1.5 1m
let half = v(vdd_probe)[0] / 2
meas dc threshold_set find v(force) when v(xprobe.set)=$&half
meas dc threshold_reset find v(force) when v(xprobe.reset)=$&half
set threshold_set = "$&threshold_set"
set threshold_reset = "$&threshold_reset"

* EIGHT DECISIONS, WITH THE MODULATOR DECK'S INTEGRATION SETTING
* The stop time is the end of the last p1 written out, because control commands do not read .param.
option xmu=0.4
tran 20n 233.9818359375u 0 1u uic

* LOWEST LEVEL OF THE WINNING LATCH NODE AND THE DECISION IN EACH P1
let tclk = 1 / 32768
let half = vecmax(v(vdd_probe)) / 2
let worst = 1
let wrong = 0
foreach k 0 1 2 3 4 5 6 7
  let start = 5u + $k * tclk
  let finish = start + tclk / 2 - 100n
  meas tran lp_min_$k min v(xcmp.lp) from=$&start to=$&finish
  meas tran ln_min_$k min v(xcmp.ln) from=$&start to=$&finish
  meas tran level_$k find v(level) at=$&start
  meas tran q_$k find v(q) at=$&finish
  let margin_set = lp_min_$k - $threshold_set
  let margin_reset = ln_min_$k - $threshold_reset
  let margin = margin_set * (margin_set ge margin_reset) + margin_reset * (margin_set lt margin_reset)
  let worst = worst * (worst le margin) + margin * (worst gt margin)
  let wrong = wrong + ((q_$k gt half) ne (level_$k gt 0))
end

* COMPARATOR SUPPLY OVER SEVEN WHOLE CYCLES
meas tran i_cmp avg i(vcmp_supply) from=5u to=218.623046875u

let buffer_margin_mv = worst * 1000
let current_cmp_na = i_cmp * 1e9
let threshold_set_mv = $threshold_set * 1000
let threshold_reset_mv = $threshold_reset * 1000
echo "threshold_set_mv = $&threshold_set_mv"
echo "threshold_reset_mv = $&threshold_reset_mv"
echo "buffer_margin_mv = $&buffer_margin_mv"
echo "decision_errors = $&wrong"
echo "current_cmp_na = $&current_cmp_na"
rusage time accept rejected
quit
.endc

.end
