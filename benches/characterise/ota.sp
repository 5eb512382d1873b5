* PHASES
* hold selects the phase: 0 is the transfer phase (p1 low, boost allowed), 1 the hold phase.
vsupply vdd 0 dc {vdd}
vhold hold 0 dc 0
ep1 p1 0 hold 0 {vdd}
ep1b p1b vdd hold 0 {-vdd}
ep2 p2 vdd hold 0 {-vdd}
ep2b p2b 0 hold 0 {vdd}

* REFERENCE AND BIAS
vcm_source cm_source 0 dc 0.9
rcm cm_source vcm 1k
iref ibias 0 dc 5n
xbias vdd 0 ibias ib1 ib2 bias

* DIFFERENTIAL INPUT AND OUTPUT LEVEL
* The curves come from a slow input ramp in a transient, because a dc sweep fails to converge at
* every point while the boost branches carry femtoamps inside the dead band. The ramp is slow
* against every node of the cores once its current is above a few picoamps.
vdiff diff 0 dc 0 ac 0 pwl(0 -0.4 1.6m -0.05 3.6m 0.05 5.2m 0.4)
vlevel level 0 dc 0 ac 0
vmiddle middle 0 dc 0.9
.subckt drive diff level middle inp inn heldp heldn
einp inp_source middle diff 0 0.5
einn inn_source middle diff 0 -0.5
rinp inp_source inp 10k
rinn inn_source inn 10k
eheldp heldp middle level 0 0.5
eheldn heldn middle level 0 -0.5
.ends drive

* OTA CORES, OUTPUTS HELD
* Each output is held through a 0 V source that reads its current. The CMFB control node is held
* at vtrim, where the switched capacitors leave it with the outputs at vcm. Through 1e15 H, as in
* the stability bench, it would float in a transient and stop the ramps on too small a time step.
xdrive1 diff level middle inp1 inn1 heldp1 heldn1 drive
xota1 vdd 0 inp1 inn1 outp1 outn1 vcm ib1 p1 p1b p2 p2b ota_core
voutp1 outp1 heldp1 dc 0
voutn1 outn1 heldn1 dc 0
ectrl1 xota1.vctrl 0 xota1.vtrim 0 1

xdrive2 diff level middle inp2 inn2 heldp2 heldn2 drive
xota2 vdd 0 inp2 inn2 outp2 outn2 vcm ib2 p1 p1b p2 p2b ota2_core
voutp2 outp2 heldp2 dc 0
voutn2 outn2 heldn2 dc 0
ectrl2 xota2.vctrl 0 xota2.vtrim 0 1

* NOISE READOUT
* The held output currents are read as voltages, 1 V per nA, by noiseless sources.
hreadp1 readp1 0 voutp1 1e9
hreadn1 readn1 0 voutn1 1e9
hreadp2 readp2 0 voutp2 1e9
hreadn2 readn2 0 voutn2 1e9

.control
set filetype=ascii

* TRANSFER PHASE
* Noise runs first, because it saves nothing once a save list is set.
alter @vdiff[acmag]=1
noise v(readp1,readn1) vdiff dec 10 0.1 1Meg
setplot previous
write noise1.raw inoise_spectrum
noise v(readp2,readn2) vdiff dec 10 0.1 1Meg
setplot previous
write noise2.raw inoise_spectrum

save i(voutp1) i(voutn1) i(voutp2) i(voutn2) i(e.xdrive1.einp) i(e.xdrive1.einn) i(e.xdrive2.einp) i(e.xdrive2.einn)
ac dec 1 1 1k
write transfer_input.raw
alter @vdiff[acmag]=0
alter @vlevel[acmag]=1
ac dec 1 1 1k
write transfer_output.raw
alter @vlevel[acmag]=0

* tail1 and tail2 list the drain currents of each input pair. The characterisation script sets
* them in the .spiceinit beside this deck, from the netlist that it simulates.
save v(diff) $tail1 $tail2
alter @vdiff[dc]=-0.4
tran 1u 5.2m 0 20u
write transfer_curves.raw

* HOLD PHASE
alter @vhold[dc]=1
tran 1u 5.2m 0 20u
write hold_curves.raw

* SWING IN THE HOLD PHASE
* One ac run for each differential output level, in fractions of the span that keeps both outputs
* inside the supply. The input is driven at 0 degrees and the outputs at 90 degrees, so the real part
* of each output current is the transconductance and the imaginary part minus half the output
* conductance. At 10 mHz the capacitive currents are below 0.1 % of either.
alter @vdiff[dc]=0
alter @vdiff[acmag]=1
alter @vlevel[acmag]=1
alter @vlevel[acphase]=90
set appendwrite
foreach fraction 0 0.3 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1 -0.3 -0.4 -0.45 -0.5 -0.55 -0.6 -0.65 -0.7 -0.75 -0.8 -0.9 -1
  let level = $fraction * 2 * (@vsupply[dc] - 0.9)
  set level = "$&level"
  alter @vlevel[dc]=$level
  ac lin 1 10m 10m
  let level = $level
  write swing.raw
end
quit
.endc

.end
