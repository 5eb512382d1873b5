honedslew integrator loop stability testbench, four frozen cases per loop

.include ../design/spice/honedslew.sp
.options sparse

* FROZEN PHASE AND BOOST
* hold=1 freezes the hold phase p1, hold=0 the transfer phase p2 with the DAC on vrefp.
* boost=1 forces current into one boost diode, beyond the largest boost seen in a transient
* (about 550 nA of tail in OTA1 at ss_cold, 46 nA a diode mirrored twelve times, and
* 35 nA in OTA2). The current enters ahead of the gate that
* holds the boost off during p1, so in the hold cases the circuit itself keeps the tail idle.
* Each OTA has its own supply source, and its current is printed in every case.
.param hold=1
.param boost=0
.param force1=50n
.param force2=8n
.param level1={hold*vdd}
.param level2={(1-hold)*vdd}
vsupply vdd 0 dc {vdd}
vota1 vdd_ota1 0 dc {vdd}
vota2 vdd_ota2 0 dc {vdd}
vcota1 vdd_cota1 0 dc {vdd}
vcota2 vdd_cota2 0 dc {vdd}
vp1 p1 0 dc {level1}
vp1b p1b 0 dc {vdd-level1}
vp1d p1d 0 dc {level1}
vp1db p1db 0 dc {vdd-level1}
vp2 p2 0 dc {level2}
vp2b p2b 0 dc {vdd-level2}
vselh selh 0 dc {level2}
vselhb selhb 0 dc {vdd-level2}
vsell sell 0 dc 0
vsellb sellb 0 dc {vdd}

* REFERENCES, INPUT AND BIAS
vrefp_source refp_source 0 dc 1.2
vrefn_source refn_source 0 dc 0.6
vcm_source cm_source 0 dc 0.9
rrefp refp_source vrefp 1k
rrefn refn_source vrefn 1k
rcm cm_source vcm 1k
vin_source in_source 0 dc 0.9
rinp in_source inp 10k
rinn in_source inn 10k
iref ibias 0 dc 5n
xbias vdd 0 ibias ib1 ib2 bias

* DIFFERENTIAL LOOPS, BROKEN AT THE OTA GATES
xint1 vdd 0 inp inn sum1p sum1n x1p x1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
vdm1p gate1p sum1p dc 0 ac 0
vdm1n gate1n sum1n dc 0 ac 0 180
idm1p 0 gate1p dc 0 ac 0
idm1n 0 gate1n dc 0 ac 0 180
xota1 vdd_ota1 0 gate1n gate1p x1p x1n vcm ib1 p1 p1b p2 p2b ota_core
xint2 vdd 0 x1p x1n sum2p sum2n x2p x2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
vdm2p gate2p sum2p dc 0 ac 0
vdm2n gate2n sum2n dc 0 ac 0 180
idm2p 0 gate2p dc 0 ac 0
idm2n 0 gate2n dc 0 ac 0 180
xota2 vdd_ota2 0 gate2n gate2p x2p x2n vcm ib2 p1 p1b p2 p2b ota2_core
xcmp vdd 0 x2p x2n p1 decision decisionb comparator
iboost1 vdd xota1.xota.ya dc {boost*force1}
iboost2 vdd xota2.xota.ya dc {boost*force2}

* COMMON-MODE LOOPS, BROKEN BETWEEN THE CMFB AND THE OTA
* A second copy of both integrators, with the OTA and its CMFB placed apart.
xcint1 vdd 0 inp inn csum1p csum1n cx1p cx1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
xcota1 vdd_cota1 0 csum1n csum1p cx1p cx1n ib1c cforward1 ctrim1 p1 ota
vcm1 cforward1 creturn1 dc 0 ac 0
icm1 0 cforward1 dc 0 ac 0
xccmfb1 vdd 0 cx1p cx1n vcm ctrim1 creturn1 p1 p1b p2 p2b cmfb
xcint2 vdd 0 cx1p cx1n csum2p csum2n cx2p cx2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xcota2 vdd_cota2 0 csum2n csum2p cx2p cx2n ib2c cforward2 ctrim2 p1 ota2
vcm2 cforward2 creturn2 dc 0 ac 0
icm2 0 cforward2 dc 0 ac 0
xccmfb2 vdd 0 cx2p cx2n vcm ctrim2 creturn2 p1 p1b p2 p2b cmfb
xccmp vdd 0 cx2p cx2n p1 cdecision cdecisionb comparator
irefc ibiasc 0 dc 5n
xbiasc vdd 0 ibiasc ib1c ib2c bias
iboostc1 vdd xcota1.ya dc {boost*force1}
iboostc2 vdd xcota2.ya dc {boost*force2}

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
lcsum1p cx1p csum1p 1G
lcsum1n cx1n csum1n 1G
lcsum2p cx2p csum2p 1G
lcsum2n cx2n csum2n 1G
ecctrl1 cctrl1_dc 0 vol='max(0,min(vdd,(v(cx1p)+v(cx1n))/2-v(vcm)+v(ctrim1)))'
ecctrl2 cctrl2_dc 0 vol='max(0,min(vdd,(v(cx2p)+v(cx2n))/2-v(vcm)+v(ctrim2)))'
lcctrl1 cctrl1_dc creturn1 1e15
lcctrl2 cctrl2_dc creturn2 1e15

* STARTING POINT
* With the boost forced, the operating point otherwise lands on a false solution with the
* CMFB bias above the supply.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(sum1p)=0.9 v(sum1n)=0.9 v(x2p)=0.9 v(x2n)=0.9 v(sum2p)=0.9 v(sum2n)=0.9
.nodeset v(xota1.vtrim)=0.45 v(xota1.vctrl)=0.46 v(xota2.vtrim)=0.45 v(xota2.vctrl)=0.46
.nodeset v(cx1p)=0.9 v(cx1n)=0.9 v(csum1p)=0.9 v(csum1n)=0.9 v(cx2p)=0.9 v(cx2n)=0.9 v(csum2p)=0.9 v(csum2n)=0.9
.nodeset v(ctrim1)=0.45 v(creturn1)=0.46 v(ctrim2)=0.45 v(creturn2)=0.46

.control
* Each loop is measured twice, with a series voltage and then a shunt current injected at the
* break, and the two are combined afterwards. The OTA gate capacitance is close to the
* capacitance on the summing node, so voltage injection alone reads the loop wrongly above 100 kHz.
foreach hold 1 0
  foreach boost 0 1
    if $hold = 1
      set phase = p1
    else
      set phase = p2
    end
    if $boost = 1
      set mode = boost
    else
      set mode = idle
    end
    alterparam hold=$hold
    alterparam boost=$boost
    reset
    op
    let supply1 = -i(vota1)*1e9
    let supply2 = -i(vota2)*1e9
    let csupply1 = -i(vcota1)*1e9
    let csupply2 = -i(vcota2)*1e9
    echo "supply_int1_{$phase}_{$mode}_na = $&supply1"
    echo "supply_int2_{$phase}_{$mode}_na = $&supply2"
    echo "supply_cm1_{$phase}_{$mode}_na = $&csupply1"
    echo "supply_cm2_{$phase}_{$mode}_na = $&csupply2"

    alter @vdm1p[acmag]=0.5
    alter @vdm1n[acmag]=0.5
    ac dec 20 1 100Meg
    let loop = -(v(sum1p)-v(sum1n))/(v(gate1p)-v(gate1n))
    wrdata int1_{$phase}_{$mode}_v.dat loop
    alter @vdm1p[acmag]=0
    alter @vdm1n[acmag]=0
    alter @idm1p[acmag]=0.5
    alter @idm1n[acmag]=0.5
    ac dec 20 1 100Meg
    let returned = i(vdm1n)-i(vdm1p)
    let loop = -returned/(1+returned)
    wrdata int1_{$phase}_{$mode}_i.dat loop
    alter @idm1p[acmag]=0
    alter @idm1n[acmag]=0

    alter @vdm2p[acmag]=0.5
    alter @vdm2n[acmag]=0.5
    ac dec 20 1 100Meg
    let loop = -(v(sum2p)-v(sum2n))/(v(gate2p)-v(gate2n))
    wrdata int2_{$phase}_{$mode}_v.dat loop
    alter @vdm2p[acmag]=0
    alter @vdm2n[acmag]=0
    alter @idm2p[acmag]=0.5
    alter @idm2n[acmag]=0.5
    ac dec 20 1 100Meg
    let returned = i(vdm2n)-i(vdm2p)
    let loop = -returned/(1+returned)
    wrdata int2_{$phase}_{$mode}_i.dat loop
    alter @idm2p[acmag]=0
    alter @idm2n[acmag]=0

    alter @vcm1[acmag]=1
    ac dec 20 1 100Meg
    let loop = -v(creturn1)/v(cforward1)
    wrdata cm1_{$phase}_{$mode}_v.dat loop
    alter @vcm1[acmag]=0
    alter @icm1[acmag]=1
    ac dec 20 1 100Meg
    let returned = -i(vcm1)
    let loop = -returned/(1+returned)
    wrdata cm1_{$phase}_{$mode}_i.dat loop
    alter @icm1[acmag]=0

    alter @vcm2[acmag]=1
    ac dec 20 1 100Meg
    let loop = -v(creturn2)/v(cforward2)
    wrdata cm2_{$phase}_{$mode}_v.dat loop
    alter @vcm2[acmag]=0
    alter @icm2[acmag]=1
    ac dec 20 1 100Meg
    let returned = -i(vcm2)
    let loop = -returned/(1+returned)
    wrdata cm2_{$phase}_{$mode}_i.dat loop
    alter @icm2[acmag]=0
  end
end
quit
.endc

.end
