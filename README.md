# honedslew

honedslew is the always-on biopotential ADC of a wearable monitor, in SKY130. It is a second-order, 1-bit, fully
differential switched-capacitor delta-sigma modulator running from the 32.768 kHz system clock, with an oversampling
ratio of 64 for a 250 Hz band. Both integrators use a symmetrical current-mirror OTA whose tail current follows the
absolute differential input. The OTA idles at a few tens of nanoamps and boosts its tail for the first microseconds
after each charge transfer, so the integrators settle inside a phase at a quiescent current that could not slew the
step alone. A sinc3 decimator turns the bitstream into 16-bit words at 1024 S/s. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

The first integrator's core (the OTA with its adaptive bias, and its switched-capacitor CMFB) is drawn in Magic,
and every testbench simulates it from its extracted netlist. The second integrator has a smaller core of the same
topology (ota2) with the same drawn CMFB, and it and the other blocks are simulated from their schematics with
estimated wire loads.

```
            +-------- sc_int1 -------+         +-------- sc_int2 -------+
 inp,inn -->| Cs1 -> ota_core -> Ci1 |-- x1 -->| Cs2 -> ota_core -> Ci2 |-- x2 --> comparator --> q
            +----^-------------------+         +----^-------------------+                    |
                 +-- vrefp/vrefn by selh, sell <-----+------------------ clkgen <-------------+
 clk --> clkgen --> p1 p1b p1d p1db p2 p2b p2d p2db --> switches, CMFB, comparator clock;  q --> bs
 ibias --> bias --> ib1 (5 nA), ib2
```

The loop is the Boser-Wooley form with two delaying integrators of gain 0.5, so STF = z^-2 and NTF = (1 - z^-1)^2.
The mean of 2 bs - 1 equals the input over full scale (0.6 V differential peak).

## Results

The extracted figures below are from the `signoff run signoff/honedslew.toml` and `signoff run
signoff/ota_core.toml` of one `.ci/run` on a clean clone of revision 021c678 (later commits changed documents
and the list of open items only). It simulates ota and cmfb from their extracted layout and the other blocks from their schematics, and the
model takes its parameters from the same netlists. The schematic figures are from `signoff sim ... --schematic` for
every transistor bench at the three corners on nominal devices, run on the same circuits before the model landed.
Each figure is the worst over the corners, inputs and draws of its row. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C) and ff_hot (1.98 V, 70 C). Both sign-off runs end SIGNOFF PASS. The stretch rows gate nothing, and the
one that is missed, with every other open point, is listed in `signoff/pending`.

| Row | Limit | Extracted | Where | Schematic | Status |
|---|---|---|---|---|---|
| Bitstream mean error, typical | at most 0.02 | 0.0078 | tt, input -0.5 | 0 | met |
| Bitstream mean error | at most 0.02 | 0.0078 | tt, input -0.5 | 0.0078 (ff_hot) | met |
| Bitstream mean error, mismatch | at most 0.02 | 0.0078 | tt, input -0.5, draw 2 | not run | met |
| Decisions against the run's threshold (own row) | none | 0 | every corner and input | 0 | met |
| Decisions against the run's threshold, mismatch (own row) | none | 0 | both draws, every input | not run | met |
| Common-mode error at cycle 32 | at most 50 mV | 18.1 mV | ss_cold, input 0.5 | 18.1 mV (ff_hot) | met |
| Power at 1.8 V, 27 C | at most 0.5 uW | 0.479 uW | tt, input 0 | 0.462 uW | met |
| Input-referred noise, 0.5 to 250 Hz (estimate from .noise plus kT/C) | at most 60 uVrms | 42.6 uVrms | ff_hot | 42.1 uVrms | met |
| Settling error of the first integrator | at most 1 mV | 0.65 mV | tt | 0.59 mV (tt) | met |
| Phase margin, first integrator | at least 55 deg | 55.9 deg | ff_hot, p1 hold, idle | 57.8 deg | met |
| Phase margin, second integrator | at least 55 deg | 67.7 deg | ff_hot | 68.0 deg | met |
| Common-mode phase margin, first integrator | at least 55 deg | 87.9 deg | tt | 88.7 deg | met |
| Common-mode phase margin, second integrator | at least 55 deg | 87.1 deg | tt | 88.0 deg | met |
| Offset, untrimmed (stretch) | none | 1.05 and 1.36 mV | tt, input 0, the two draws | not run | printed |
| Phase margin of the drawn core alone (`signoff/ota_core.toml`) | at least 55 deg | 56.1 deg | ff_hot | 58.0 deg | met |
| SNDR, -6 dBFS, 250 Hz band (model) | at least 62 dB | 68.3 dB | ss_cold | not run | met |
| SNDR advantage over a constant tail (model, stretch) | at least 15 dB | 14.8 dB | ff_hot (20.0 at tt, 26.2 at ss_cold) | not run | missed, printed |
| SNDR at 65.536 kHz (model, stretch) | at least 62 dB | 75.9 dB | ff_hot | not run | met |
| Model against transistor bitstream mean (model against the extracted core) | at most 0.02 | 0.0078 | tt, input -0.5 | not run | met |
| Decisions in the agreement runs (own row) | none | 0 | every corner and input | not run | met |
| Decimator words against the numpy sinc3, Icarus and Verilator | no failure | 0 of 447 words in each | RTL | | met |
| Unknown output bits after reset, Icarus | none | 0 over 2808 clock edges | RTL | | met |
| Routing violations of the decimator | none | 0 | routed, sky130hd | | met |
| Setup and hold slack of the decimator, slow and fast corners, 5 % derate | at least 0 ns | 10257 ns and 0.091 ns | routed, sky130hd | | met |

The noise figure is the root sum of three terms at ff_hot: kT/C of Cs1, OTA white noise sampled at the end of p2 and
folded into the band (from the white floor below the loop's crossover and the measured tau), and the OTA noise inside
the band from .noise referred to its input. ngspice has no periodic noise analysis, so this is an estimate.

In the first integrator's stability cases the boost is forced into its boost diode. During p1 the circuit holds
the boost off, so the hold cases run at the quiescent tail (the OTA's supply current stays at about 102 nA at tt),
and the worst case is the hold phase at idle. In p2 the forced boost raises the OTA's supply about nine times.

The modulator testbench prints the supply current of each block, averaged over cycles 32 to 288 (extracted core,
tt, input 0, the CI run):

| Block | Current (nA) | Power (nW) |
|---|---|---|
| OTA1 with its CMFB and adaptive bias | 152.4 | 274.3 |
| OTA2 with its CMFB and adaptive bias | 78.5 | 141.4 |
| clkgen | 20.4 | 36.8 |
| bias, with the 5 nA reference | 12.5 | 22.5 |
| comparator | 2.1 | 3.7 |
| integrator switches | 0.04 | 0.1 |
| total | 266.0 | 478.8 |

The comparator draws 1.6 to 2.5 nA at every corner and in both draws. The six mismatch runs take 0.453 to 0.512 uW
at tt. Draw 2 at input 0 takes 0.512 uW, over 0.5 uW. The power row is judged on nominal devices at tt, as the
specification states it, and that draw is listed in `signoff/pending`.

Every modulator run finds the x2 level that best separates its decisions (the comparator's offset in that run) and
counts the decisions more than 5 mV on its wrong side. No run has any, at every corner and input and in both draws.
The nominal thresholds lie within 1.3 mV of zero, draw 1 sits at -1.9 to -3.7 mV and draw 2 at 38 to 41 mV.

States of the integrators at the phase ends over cycles 32 to 288, in units of full scale (extracted core, the CI
run), beside the ideal loop of the architecture at its decisions:

| Input | x1 ideal | x1 tt | x1 ss_cold | x1 ff_hot | x2 ideal | x2 tt | x2 ss_cold | x2 ff_hot |
|---|---|---|---|---|---|---|---|---|
| -0.5 | -1.00 to 0.00 | -1.16 to 0.15 | -1.20 to 0.08 | -1.32 to 0.32 | -0.50 to 0.25 | -0.73 to 0.42 | -0.78 to 0.41 | -1.12 to 0.45 |
| 0 | -0.50 to 0.50 | -0.82 to 0.68 | -0.70 to 0.80 | -0.54 to 0.96 | -0.50 to 0.25 | -0.67 to 0.59 | -0.60 to 0.65 | -0.78 to 0.78 |
| 0.5 | -0.25 to 1.25 | -0.18 to 1.32 | -0.19 to 1.32 | -0.27 to 1.23 | -0.50 to 0.75 | -0.45 to 0.94 | -0.46 to 0.95 | -0.41 to 1.05 |

The transistor loops reach about 0.2 to 0.6 of full scale beyond the ideal one, most at ff_hot. The integrators
leak through the OTAs' finite gain and the comparator decides at its own offset, but part of the excess comes from
the simulator. One run with Gear integration in place of the testbench's trapezoidal integration with xmu 0.4 (tt,
input 0.5, 936 CPU seconds) stays inside the ideal range, with x1 from -0.14 to 1.13 and x2 from -0.41 to 0.70,
the same bitstream mean and an offset of -0.13 mV. Before the comparator was reworked, x1 reached -1.72 and x2
-1.98 at tt and input -0.5.

The behavioural model takes its parameters from the blocks at each corner (the extracted core and the schematics
of the other blocks) and gives 68.3 to 68.8 dB of SNDR at -6 dBFS, limited by slew rate more than by dc gain. Started
from a transistor run's states at cycle 32, its bitstream mean agrees with the transistors' within 0.0078 at every
corner and input. The sinc3 decimator passes its Icarus and Verilator testbenches and its reset test, and routes on
sky130hd with positive slack at both corners. The datasheet has the model's parameters, its plots and every row at
every corner.

Known open points that no row catches yet:

- The OTA1 offset of 30 mismatch draws on the extracted core has 3 sigma of 5.99 mV, over its 4.8 mV share of the
  offset budget (`runs/ota1_mismatch.txt`).
- At the crossings of the specification's ranges (`make crossings`, `runs/crossings.log`) the first integrator
  misses the settling row at high supply with the capacitors high, and its phase margin at ss and 0 C with the
  passives low. See `signoff/pending`.
- The comparator alone decides inputs within 3 mV of its threshold on the wrong side under trapezoidal
  integration. Only the one modulator run above has been repeated with Gear.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| inp, inn | in | 0.9 V common mode, full scale 0.6 V differential peak, from 10 kOhm per side |
| vrefp, vrefn | in | 1.2 V and 0.6 V, from 1 kOhm each |
| vcm | in | 0.9 V, summing-node reset level and CMFB target, from 1 kOhm |
| ibias | in | 5 nA drawn from vdd through the bias block |
| clk | in | 32.768 kHz, 50 % duty, 5 ns edges |
| bs | out | 1 when the DAC subtracts full scale |

## Design files

| Path | Contents |
|---|---|
| `design/xschem/` | leaf cells as xschem schematics drawn by topology: bias, ota, ota2, cmfb, sc_int1, sc_int2, comparator, clkgen |
| `design/spice/honedslew.sp` | the level above in hand-written SPICE: ota_core and ota2_core (each OTA joined to a cmfb through vctrl and vtrim), the modulator core and macro, with estimated wire loads between blocks |
| `design/layout/` | one Magic script a drawn cell (`ota.tcl`, `cmfb.tcl`), the drawing procedures they share (`drawing.tcl`) and the flat extraction with the antenna check (`check.tcl`); `make layout` writes the cells into `build/layout/` |
| `design/rtl/honedslew_sinc3.sv` | the sinc3 decimator in SystemVerilog |
| `benches/` | ngspice testbenches: modulator, settling, stability, noise, clock generator, comparator, the OTA1 offset draw, the modulator with time points through every edge, and the core's own stability deck; `benches/characterise/` holds the block decks behind the model's parameters, and `benches/decimator/` the decimator's testbenches |
| `python/honedslew/` | the measurements that the benches' post scripts make, the characterisation, the behavioural model (`model.py`), its SNDR bench, the agreement bench and the decimator bench, with tests in `tests/` |
| `flow/` | the OpenROAD flow script, configuration and constraints of the decimator on sky130hd |
| `signoff/` | the sign-off configurations (`honedslew.toml` for the modulator, `ota_core.toml` for the drawn core, `crossings.toml` for the short benches at the crossings of the specification's ranges), the locked limits (`sc_int1.limits.toml` waits for the drawn first-integrator network) and the list of open items (`signoff/pending`) |
| `doc/` | the datasheet with its generated tables and plots, the design review table, design notes and the layout picture |
| `runs/` | recorded runs made outside CI, misses included, and the attempts on unmet rows |
| `tools/` | scripts and the crossing configuration behind the recorded runs, the layout picture script and the datasheet generator |
| `tests/faults/` | the planted faults, patches that the fault check applies to a copy |

## Layout

The first integrator's core is drawn as two cells, ota (124.0 by 147.8 um) and cmfb (28.5 by 26.1 um), by
`design/layout/ota.tcl` and `design/layout/cmfb.tcl` from the PDK's own device generators and plain wires, with
the procedures they share in `design/layout/drawing.tcl`. Each row is placed beside another row and each trunk is
taken from the row boxes, so a change of a device's size moves its neighbours with it.

- The input pair is split into four units a side in a common-centroid quad (ABBA over BAAB), and the PMOS loads and
  mirrors, the NMOS cascodes and the NMOS cross mirrors and sinks are each drawn as two-row common-centroid groups,
  with the A units left of centre in the upper row and right of it in the lower one.
- Every matched row has dummies at its ends. The bias row is T T B T B T T, with the sensing tails at its ends.
- Every guard ring carries metal 1 with contacts about every 2 um and is tied to its rail at both ends.
- A vss track runs between the two inputs. Between them they couple by 1.2 fF, and each sees 31.4 and 31.8 fF in
  differential mode and 28.9 and 29.3 fF in common mode.
- Each layout build extracts both cells flat and prints the capacitance of every matched pair, and fails where
  da/db, xa/xb, ka/kb, ma/mb or outp/outn are more than 2 % apart (the widest is ma/mb at 1.5 %). It also runs
  Magic's antenna check on both cells and fails on any violation. The kit on this machine has no KLayout antenna
  deck, so that check stands in for it (`signoff/pending`).

Both cells pass Magic and KLayout DRC and netgen LVS in `signoff run signoff/ota_core.toml`, and the modulator
configuration simulates them from their extracted netlists (ota 888 fF and cmfb 65 fF of wiring).

![ota (left) and cmfb (right)](doc/ota_core_layout.png)

## Use

`make` netlists every schematic into `build/`, draws the layout and runs the modulator testbench at the typical
corner for all three inputs, printing its figures. `make test` runs everything that CI runs: the Python tests and
`signoff run` on each configuration in `signoff/`. `make model`, `make agreement` (input 0), `make decimator` and
`make flow` run one bench at tt. `make datasheet LABEL="..."` writes the datasheet's tables and plots from the last
`signoff run` of both configurations, and LABEL names that run in every table. These targets record longer runs in
`runs/`, outside CI:

| Target | Run |
|---|---|
| `make ota1-mismatch` | 30 mismatch draws of OTA1 on the extracted core: offset, idle current, output common mode |
| `make crossings` | the modulator at input 0.5 at the crossings of the supply, temperature and passive ranges (`tools/crossings.toml`); the short benches there are signed off in CI |
| `make fine-edges` | one modulator run at tt with time points through every clock edge, beside a normal run (`runs/fine_edges.txt`) |
| `make runtime` | CPU time of every 288-cycle modulator run at each corner and draw |
| `make converged` | the typical modulator runs at a tighter ngspice tolerance |
| `make layout-png` | the layout picture in `doc/` |

The project needs these tools on the path: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator,
Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 with
numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of this design flow. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is listed in `signoff/pending`.

## Run times

CPU time of each 288-cycle modulator run, from ngspice's own figure in its log (extracted core, 8-core machine). The
agreement bench runs the same deck at the three corners, after a characterisation of 6 to 17 CPU seconds.

| Run | `make runtime`, two runs at a time | CI, modulator bench | CI, agreement bench |
|---|---|---|---|
| tt, inputs -0.5, 0, 0.5 | 212, 245, 216 s | 257, 266, 274 s | 277, 284, 264 s |
| ss_cold | 244, 233, 274 s | 285, 286, 291 s | 278, 265, 247 s |
| ff_hot | 233, 230, 235 s | 233, 274, 286 s | 272, 262, 246 s |
| tt, mismatch draw 1 | 225, 254, 225 s | 283, 271, 235 s | |
| tt, mismatch draw 2 | 260, 254, 219 s | 285, 261, 232 s | |

Every long run is within the line of 5 CPU minutes, two at a time (`runs/runtime.txt`, recorded on the same
circuits before the model landed) and in CI, where sign-off runs six jobs at once. The 24 long runs take 107 of CI's
132 CPU minutes. A CI run of the same code with eight jobs took 259 to 458 CPU seconds a run and 166 CPU minutes in
all, because the runs then share the machine's cores more closely. A run accepts about 24,000 time points and
rejects 3,400 to 4,600.

| Run | Figure | Made by |
|---|---|---|
| Whole `.ci/run` on a clean clone, 8 cores, six sign-off jobs | 25 min 35 s wall, 132 CPU minutes, with the three planted faults | the CI run behind the results table (revision 021c678) |
| Whole `.ci/run` on a clean clone, 8 cores, eight sign-off jobs | 26 min 21 s wall, 166 CPU minutes; one more ngspice run (the Gear run above) shared the machine for its first 16 minutes | revision 3ec4741 |
| `signoff run signoff/ota_core.toml` | 15 s wall, 23 CPU seconds, with the planted layout fault | |

These are measurements, not timed tests. CI is held to about 150 CPU minutes, so that it also finishes well inside
its limit of 120 minutes on a machine of 2 cores.
