honedslew first OTA core loop stability testbench, four frozen cases

.options sparse

* FROZEN PHASE AND BOOST
* hold=1 freezes the hold phase p1, hold=0 the transfer phase p2 with the DAC on vrefp.
* boost=1 forces 50 nA into the boost diode node ya alone, beyond the largest boost seen in a
* transient (about 550 nA of tail at ss_cold, 46 nA a diode mirrored twelve times). The
* current enters ahead of the gate that holds the boost off during p1, so in the hold cases the
* circuit itself shunts it and the tail stays idle.
* The core has its own supply source, and its current is printed in every case.
.param hold=1
.param boost=0
.param force=50n
.param level1={hold*vdd}
.param level2={(1-hold)*vdd}
vsupply vdd 0 dc {vdd}
vcore vdd_core 0 dc {vdd}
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
iib vdd ib dc 5n

* FIRST INTEGRATOR, FROZEN
* The network of the first integrator: Cs1 0.5 pF, Ci1 2 x 0.5 pF and CL1 1.1 pF per side,
* with bottom-plate input switches, top-plate reset and transfer switches, DAC switches, and the
* 0.4 pF hold-phase capacitor switched onto each summing node in p1.
xsip inp p1d botp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsipb inp p1db botp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp topp p1 vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrpb topp p1b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp topp p2 sump 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstpb topp p2b sump vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshp botp selh vrefp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshpb botp selhb vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslp botp sell vrefn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslpb botp sellb vrefn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xci1p sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xci2p sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 mf=1
xsin inn p1d botn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinb inn p1db botn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrn topn p1 vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrnb topn p1b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn topn p2 sumn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstnb topn p2b sumn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshn botn selh vrefn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshnb botn selhb vrefn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsln botn sell vrefp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslnb botn sellb vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xci1n sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xci2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 mf=1
xhp sump p1 holdp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhpb sump p1b holdp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp holdp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1
xhn sumn p1 holdn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnb sumn p1b holdn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn holdn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1

* SECOND INTEGRATOR INPUT
* The outputs are loaded by the input branch of the next stage, Cs2 0.1 pF per side, which
* samples them in p1 against vcm and leaves them in p2.
xnip outp p1d bot2p 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnipb outp p1db bot2p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp top2p p1 vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrpb top2p p1b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhp bot2p selh vrefp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhpb bot2p selhb vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncp top2p bot2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1
xnin outn p1d bot2n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninb outn p1db bot2n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn top2n p1 vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrnb top2n p1b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhn bot2n selh vrefn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhnb bot2n selhb vrefn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncn top2n bot2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mf=1

* WIRE LOADS BETWEEN THE BLOCKS
* As in the level above, 3.6 fF of kit capacitor on each short run.
xwsump sump 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=1
xwsumn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=1
xwoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=1
xwoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=1
xwib ib 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=1

* CORE, DIFFERENTIAL LOOP BROKEN AT THE OTA GATES
* The OTA and its CMFB are joined through vctrl and vtrim, as in the level above.
vdmp gatep sump dc 0 ac 0
vdmn gaten sumn dc 0 ac 0 180
idmp 0 gatep dc 0 ac 0
idmn 0 gaten dc 0 ac 0 180
xota vdd_core 0 gaten gatep outp outn ib vctrl vtrim p1 ota
xcmfb vdd_core 0 outp outn vcm vtrim vctrl p1 p1b p2 p2b cmfb
iboost vdd xota.ya dc {boost*force}

* DC PATHS FOR THE OPERATING POINT ONLY
* The summing nodes and vctrl float in a frozen phase. 1 GH closes each summing node at dc.
* vctrl is held where the switched capacitors would leave it, through 1e15 H so that the
* common-mode loop near a few kHz is left alone, and clamped to the supply to avoid a false
* operating point with the CMFB bias above it.
lsump outp sump 1G
lsumn outn sumn 1G
ectrl ctrl_dc 0 vol='max(0,min(vdd,(v(outp)+v(outn))/2-v(vcm)+v(vtrim)))'
lctrl ctrl_dc vctrl 1e15

* STARTING POINT
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(vtrim)=0.45 v(vctrl)=0.46

.control
* Each case is measured with a series voltage and then a shunt current injected at the break,
* and the two are combined afterwards.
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
    let supply = -i(vcore)*1e9
    echo "supply_int1_{$phase}_{$mode}_na = $&supply"

    alter @vdmp[acmag]=0.5
    alter @vdmn[acmag]=0.5
    ac dec 20 1 1G
    let loop = -(v(sump)-v(sumn))/(v(gatep)-v(gaten))
    wrdata int1_{$phase}_{$mode}_v.dat loop
    alter @vdmp[acmag]=0
    alter @vdmn[acmag]=0
    alter @idmp[acmag]=0.5
    alter @idmn[acmag]=0.5
    ac dec 20 1 1G
    let returned = i(vdmn)-i(vdmp)
    let loop = -returned/(1+returned)
    wrdata int1_{$phase}_{$mode}_i.dat loop
    alter @idmp[acmag]=0
    alter @idmn[acmag]=0
  end
end
quit
.endc

.end
