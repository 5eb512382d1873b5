* SUPPLY AND CLOCK, 5 NS EDGES
* Rising edges at 0.1 us and then every microsecond, and the input steps 0.1 us after each falling
* edge. This period reads the same threshold as the 30.5 us of the modulator and keeps the runs short.
vsupply vdd 0 dc {vdd}
vclk_source clk_source 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rclk clk_source clk 1k

* INPUT THROUGH 10 KOHM PER SIDE
* level is rewritten before every run. Its first cycle sets the SR latch, so that each search starts
* from a known last decision and each timed decision moves q.
vlevel level 0 pwl(0 0)
vmiddle middle 0 dc 0.9
einp inp_source middle level 0 0.5
einn inn_source middle level 0 -0.5
rinp inp_source inp 10k
rinn inn_source inn 10k

* COMPARATOR, LOADED BY THE CLOCK GENERATOR INPUTS
xcmp vdd 0 inp inn clk q qb comparator
xqload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
xselload 0 q 0 0 vdd vdd selload sky130_fd_sc_hd__nand2_1
xw_q q 0 wire_short

.control
set filetype=ascii
save v(q) v(clk) v(level)

* Trapezoidal integration, plain or with xmu, turns some decisions of a few millivolts in this
* latch the wrong way. Gear decides every level on its own side.
option method=gear

* THRESHOLD FROM EACH SIDE
* A bisection over +-0.1 V, after a first decision low and then after a first decision high.
* Each run decides once from the primed state and prints its level and final q.
foreach prime -0.2 0.2
  set low = -0.1
  set high = 0.1
  foreach trial -0.1 0.1
    alter @vlevel[pwl] = [ 0 $prime 0.7u $prime 0.705u $trial ]
    tran 1n 1.5u 0 20n
    let decision = v(q)[length(v(q))-1]
    echo "decision $prime $trial $&decision"
  end
  repeat 14
    let middle = ($low + $high) / 2
    set trial = "$&middle"
    alter @vlevel[pwl] = [ 0 $prime 0.7u $prime 0.705u $trial ]
    tran 1n 1.5u 0 20n
    let decision = v(q)[length(v(q))-1]
    echo "decision $prime $trial $&decision"
    if decision > vecmax(v(clk)) / 2
      set high = $trial
    else
      set low = $trial
    end
  end
  let threshold = ($low + $high) / 2
  if $prime < 0
    set rising = "$&threshold"
  else
    set falling = "$&threshold"
  end
end

* DECISION TIMES, 1 MV AND 10 MV BEYOND EACH THRESHOLD
* This run has a 200 ns clock, so that time steps fine enough for the decisions cover a short record.
let top = vecmax(v(clk))
set top = "$&top"
let level = $rising + 1m
set up_near = "$&level"
let level = $falling - 1m
set down_near = "$&level"
let level = $rising + 10m
set up_far = "$&level"
let level = $falling - 10m
set down_far = "$&level"
alter @vclk_source[pulse] = [ 0 $top 20n 5n 5n 95n 200n ]
alter @vlevel[pwl] = [ 0 -0.2 170n -0.2 175n $up_near 370n $up_near 375n $down_near 570n $down_near 575n $up_far 770n $up_far 775n $down_far ]
tran 0.01n 0.92u 0 0.2n
write timing.raw v(clk) v(q) v(level)
quit
.endc

.end
