honedslew first integrator noise testbench, transfer phase frozen

.include ../design/spice/honedslew.sp
.options sparse

* FROZEN TRANSFER PHASE, DAC ON VREFP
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
iref ibias 0 dc 5n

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

* FIRST INTEGRATOR, INPUT-REFERRED SOURCE IN SERIES WITH THE OTA GATE
xbias vdd 0 ibias ib1 ib2 bias
xint1 vdd 0 inp inn sum1p sum1n x1p x1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
vinjp gate1p sum1p dc 0 ac 0
vinjn gate1n sum1n dc 0 ac 0 180
iinjp 0 gate1p dc 0 ac 0
iinjn 0 gate1n dc 0 ac 0 180
xota1 vdd 0 gate1n gate1p x1p x1n vcm ib1 p1 p1b p2 p2b ota_core

* SECOND INTEGRATOR AS LOAD
xint2 vdd 0 x1p x1n sum2p sum2n x2p x2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xota2 vdd 0 sum2n sum2p x2p x2n vcm ib2 p1 p1b p2 p2b ota2_core

* DC PATHS FOR THE OPERATING POINT ONLY
* The summing and CMFB control nodes float in a frozen phase. 1 GH closes each summing node
* at dc. The CMFB path holds the control node where the switched capacitors would leave it,
* through 1e15 H, because the common-mode loop crosses over at a few kHz, where 1 GH would
* still carry part of the loop. That level is clamped to the supply, because an unbounded one
* admits a false operating point with the CMFB bias above the supply at ff_hot.
lsum1p x1p sum1p 1G
lsum1n x1n sum1n 1G
lsum2p x2p sum2p 1G
lsum2n x2n sum2n 1G
ectrl1 ctrl1_dc 0 vol='max(0,min(vdd,(v(x1p)+v(x1n))/2-v(vcm)+v(xota1.vtrim)))'
ectrl2 ctrl2_dc 0 vol='max(0,min(vdd,(v(x2p)+v(x2n))/2-v(vcm)+v(xota2.vtrim)))'
lctrl1 ctrl1_dc xota1.vctrl 1e15
lctrl2 ctrl2_dc xota2.vctrl 1e15

* STARTING POINT
* The extracted core at ff_hot finds no operating point from zero, as in the stability bench.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(sum1p)=0.9 v(sum1n)=0.9 v(x2p)=0.9 v(x2n)=0.9 v(sum2p)=0.9 v(sum2n)=0.9
.nodeset v(xota1.vtrim)=0.45 v(xota1.vctrl)=0.46 v(xota2.vtrim)=0.45 v(xota2.vctrl)=0.46

.control
op

* loop gain for tau, voltage then current injected at the OTA gates
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
ac dec 20 1 1G
let loop = -(v(sum1p)-v(sum1n))/(v(gate1p)-v(gate1n))
wrdata loop_v.dat loop
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 1 1G
let returned = i(vinjn)-i(vinjp)
let loop = -returned/(1+returned)
wrdata loop_i.dat loop
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0

* noise referred to one OTA gate, which is the input at weight one
alter @vinjn[acmag]=1
alter @vinjn[acphase]=0
noise v(x1p,x1n) vinjn dec 20 0.1 10Meg
setplot previous
wrdata noise.dat inoise_spectrum
quit
.endc

.end
