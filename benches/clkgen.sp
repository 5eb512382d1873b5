honedslew clock generator testbench, phase edges inside the whole modulator core

.include ../design/spice/honedslew.sp

.param tclk={1/32768}
.param tfirst=5u
.param rise1={tfirst+tclk}
.param fall1={tfirst+1.5*tclk}
.param rise2={tfirst+2*tclk}
.param fall2={tfirst+2.5*tclk}
.param half={vdd/2}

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

* QUIET INPUT THROUGH 10 KOHM PER SIDE
vin_source in_source 0 dc 0.9
rinp in_source inp 10k
rinn in_source inn 10k

* CLOCK, 5 NS EDGES
vclk_source clk_source 0 pulse(0 {vdd} {tfirst} 5n 5n {tclk/2-5n} {tclk})
rclk clk_source clk 1k

* TIME POINTS THROUGH THE MEASURED EDGES
* Each unconnected source puts a corner at least every 50 ps from 1 ns before an edge to 15 ns after it,
* so that no step through the phase edges is longer than that. The long phases between keep their steps.
vfine_rise1 fine_rise1 0 pulse(0 1 {rise1-1n} 50p 1p 49p 100p 160)
vfine_fall1 fine_fall1 0 pulse(0 1 {fall1-1n} 50p 1p 49p 100p 160)
vfine_rise2 fine_rise2 0 pulse(0 1 {rise2-1n} 50p 1p 49p 100p 160)
vfine_fall2 fine_fall2 0 pulse(0 1 {fall2-1n} 50p 1p 49p 100p 160)

* DEVICE UNDER TEST, LOADED AS IN THE MACRO
* The whole core carries every gate that the phases drive (both integrators, both OTA cores with their
* CMFB switches, the comparator clock) and the wire loads of the level above.
xdut vdd vdd vdd vdd vdd vdd 0 inp inn vrefp vrefn vcm ibias clk bs honedslew_core
xload clk bs 0 0 vdd vdd bs_registered sky130_fd_sc_hd__dfxtp_1
.probe I(xdut,6)

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(clk) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2d) i(xdut:vdd_clk)

* NON-OVERLAP AT EACH EDGE
.meas tran gap_rise1 trig v(xdut.p2) val={half} fall=1 td={rise1-1n} targ v(xdut.p1) val={half} rise=1 td={rise1-1n}
.meas tran gap_rise2 trig v(xdut.p2) val={half} fall=1 td={rise2-1n} targ v(xdut.p1) val={half} rise=1 td={rise2-1n}
.meas tran gap_fall1 trig v(xdut.p1) val={half} fall=1 td={fall1-1n} targ v(xdut.p2) val={half} rise=1 td={fall1-1n}
.meas tran gap_fall2 trig v(xdut.p1) val={half} fall=1 td={fall2-1n} targ v(xdut.p2) val={half} rise=1 td={fall2-1n}

* BOTTOM-PLATE DELAYS
.meas tran delay_p1d1 trig v(xdut.p1) val={half} fall=1 td={fall1-1n} targ v(xdut.p1d) val={half} fall=1 td={fall1-1n}
.meas tran delay_p1d2 trig v(xdut.p1) val={half} fall=1 td={fall2-1n} targ v(xdut.p1d) val={half} fall=1 td={fall2-1n}
.meas tran delay_p2d1 trig v(xdut.p2) val={half} fall=1 td={rise1-1n} targ v(xdut.p2d) val={half} fall=1 td={rise1-1n}
.meas tran delay_p2d2 trig v(xdut.p2) val={half} fall=1 td={rise2-1n} targ v(xdut.p2d) val={half} fall=1 td={rise2-1n}

* SELECTS OFF BEFORE THE INPUT SWITCHES CLOSE
.meas tran select_gap1 trig v(xdut.p2d) val={half} fall=1 td={rise1-1n} targ v(xdut.p1d) val={half} rise=1 td={rise1-1n}
.meas tran select_gap2 trig v(xdut.p2d) val={half} fall=1 td={rise2-1n} targ v(xdut.p1d) val={half} rise=1 td={rise2-1n}

* FIGURES IN NS, WORST OF THE TWO CYCLES
.meas tran gap_rise_ns param='min(gap_rise1,gap_rise2)*1e9'
.meas tran gap_fall_ns param='min(gap_fall1,gap_fall2)*1e9'
.meas tran delay_p1d_ns param='min(delay_p1d1,delay_p1d2)*1e9'
.meas tran delay_p2d_ns param='min(delay_p2d1,delay_p2d2)*1e9'
.meas tran gap_p2d_p1d_ns param='min(select_gap1,select_gap2)*1e9'
.meas tran gap_ns param='min(gap_rise_ns,gap_fall_ns)'
.meas tran delay_ns param='min(delay_p1d_ns,delay_p2d_ns)'

* CLOCK GENERATOR SUPPLY OVER ONE WHOLE CYCLE
.meas tran i_clk avg i(xdut:vdd_clk) from={rise1-1n} to={rise2-1n}
.meas tran current_clk_na param='i_clk*1e9'

.control
* The stop time is fall2 + 100 ns written out, because control commands do not read .param.
option xmu=0.4
tran 20n 81.3939453125u 0 1u uic

* LONGEST STEP INSIDE THE EDGE WINDOWS
let t = time
let count = length(t)
let step = t[1,count-1] - t[0,count-2]
let start = t[0,count-2]
let inside = 0 * step
foreach edge 35.517578125u 50.7763671875u 66.03515625u 81.2939453125u
  let inside = inside + (start ge ($edge - 1n)) * (start lt ($edge + 15n))
end
let longest = vecmax(step * inside) * 1e12
echo "max_step_ps = $&longest"
rusage time accept rejected
quit
.endc

.end
