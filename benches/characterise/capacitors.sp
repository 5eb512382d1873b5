* TRANSFER PHASE, FROZEN, DAC ON VREFP
vsupply vdd 0 dc {vdd}
vp1 p1 0 dc 0
vp1b p1b 0 dc {vdd}
vp1d p1d 0 dc 0
vp1db p1db 0 dc {vdd}
vp2 p2 0 dc {vdd}
vp2b p2b 0 dc 0
vselh selh 0 dc {vdd}
vselhb selhb 0 dc 0
vsell sell 0 dc 0
vsellb sellb 0 dc {vdd}

* REFERENCES AND INPUT THROUGH THEIR SOURCE RESISTANCE
vrefp_source refp_source 0 dc 1.2
vrefn_source refn_source 0 dc 0.6
vcm_source cm_source 0 dc 0.9
rrefp refp_source vrefp 1k
rrefn refn_source vrefn 1k
rcm cm_source vcm 1k
vin_source in_source 0 dc 0.9
rinp in_source inp 10k
rinn in_source inn 10k

* INTEGRATORS WITHOUT THEIR OTAS
* Each summing node and output is held at 0.9 V by a source that reads its current, and the
* second output carries the comparator as in the modulator.
xint1 vdd 0 inp inn sum1p sum1n x1p x1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
xint2 vdd 0 x1p x1n sum2p sum2n x2p x2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xcmp vdd 0 x2p x2n p1 q qb comparator
vsum1p sum1p 0 dc 0.9 ac 0
vsum1n sum1n 0 dc 0.9 ac 0 180
vx1p x1p 0 dc 0.9 ac 0
vx1n x1n 0 dc 0.9 ac 0 180
vsum2p sum2p 0 dc 0.9 ac 0
vsum2n sum2n 0 dc 0.9 ac 0 180
vx2p x2p 0 dc 0.9 ac 0
vx2n x2n 0 dc 0.9 ac 0 180

* WIRE LOADS, AS IN THE LEVEL ABOVE
xw_x1p x1p 0 wire_short
xw_x1n x1n 0 wire_short
xw_x2p x2p 0 wire_short
xw_x2n x2n 0 wire_short
xw_sum1p sum1p 0 wire_short
xw_sum1n sum1n 0 wire_short
xw_sum2p sum2p 0 wire_short
xw_sum2n sum2n 0 wire_short
xw_vrefp vrefp 0 wire_long
xw_vrefn vrefn 0 wire_long
xw_vcm vcm 0 wire_long

.save i(vsum1p) i(vsum1n) i(vx1p) i(vx1n) i(vsum2p) i(vsum2n) i(vx2p) i(vx2n) i(vrefp_source) i(vrefn_source)

.control
set filetype=ascii

* each node pair driven differentially in turn, 1 V between the sides
alter @vx1p[acmag]=0.5
alter @vx1n[acmag]=0.5
ac lin 1 1k 1k
write output1.raw
alter @vx1p[acmag]=0
alter @vx1n[acmag]=0

alter @vsum1p[acmag]=0.5
alter @vsum1n[acmag]=0.5
ac lin 1 1k 1k
write summing1.raw
alter @vsum1p[acmag]=0
alter @vsum1n[acmag]=0

alter @vx2p[acmag]=0.5
alter @vx2n[acmag]=0.5
ac lin 1 1k 1k
write output2.raw
alter @vx2p[acmag]=0
alter @vx2n[acmag]=0

alter @vsum2p[acmag]=0.5
alter @vsum2n[acmag]=0.5
ac lin 1 1k 1k
write summing2.raw
quit
.endc

.end
