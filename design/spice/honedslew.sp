* honedslew modulator, level above the leaf cells

* WIRE LOAD
* Wire capacitance to the substrate is written as a small cap_mim_m3_1 (3.6 fF for a short
* run inside the macro, 9.2 fF for a phase line that crosses both integrators).
.subckt wire_short net vss
xc net vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=1
.ends wire_short
.subckt wire_long net vss
xc net vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
.ends wire_long

* OTA CORE
* The OTA and its switched-capacitor CMFB are drawn as two cells and joined here through vctrl and
* vtrim, so that a bench can break the common-mode loop between them.
.subckt ota_core vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b
xota vdd vss inp inn outp outn ib vctrl vtrim p1 ota
xcmfb vdd vss outp outn vcm vtrim vctrl p1 p1b p2 p2b cmfb
.ends ota_core

* The second integrator's own smaller core with the same drawn CMFB, joined in the same way.
.subckt ota2_core vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b
xota vdd vss inp inn outp outn ib vctrl vtrim p1 ota2
xcmfb vdd vss outp outn vcm vtrim vctrl p1 p1b p2 p2b cmfb
.ends ota2_core

* MODULATOR CORE
* Each block has its own supply pin so that a testbench can read the current of each one.
.subckt honedslew_core vdd_bias vdd_ota1 vdd_ota2 vdd_int vdd_cmp vdd_clk vss
+ inp inn vrefp vrefn vcm ibias clk bs

* bias
xbias vdd_bias vss ibias ib1 ib2 bias

* first integrator
xint1 vdd_int vss inp inn sum1p sum1n x1p x1n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int1
xota1 vdd_ota1 vss sum1n sum1p x1p x1n vcm ib1 p1 p1b p2 p2b ota_core

* second integrator
xint2 vdd_int vss x1p x1n sum2p sum2n x2p x2n vrefp vrefn vcm
+ p1 p1b p1d p1db p2 p2b selh selhb sell sellb sc_int2
xota2 vdd_ota2 vss sum2n sum2p x2p x2n vcm ib2 p1 p1b p2 p2b ota2_core

* quantizer and clocks
xcmp vdd_cmp vss x2p x2n p1 q qb comparator
xclk vdd_clk vss clk q p1 p1b p1d p1db p2 p2b p2d p2db selh selhb sell sellb bs clkgen

* wire loads
xw_x1p x1p vss wire_short
xw_x1n x1n vss wire_short
xw_x2p x2p vss wire_short
xw_x2n x2n vss wire_short
xw_sum1p sum1p vss wire_short
xw_sum1n sum1n vss wire_short
xw_sum2p sum2p vss wire_short
xw_sum2n sum2n vss wire_short
xw_ib1 ib1 vss wire_short
xw_ib2 ib2 vss wire_short
xw_q q vss wire_short
xw_p1 p1 vss wire_long
xw_p1b p1b vss wire_long
xw_p1d p1d vss wire_long
xw_p1db p1db vss wire_long
xw_p2 p2 vss wire_long
xw_p2b p2b vss wire_long
xw_selh selh vss wire_long
xw_selhb selhb vss wire_long
xw_sell sell vss wire_long
xw_sellb sellb vss wire_long
xw_vcm vcm vss wire_long
xw_vrefp vrefp vss wire_long
xw_vrefn vrefn vss wire_long
.ends honedslew_core

* MACRO
.subckt honedslew vdd vss inp inn vrefp vrefn vcm ibias clk bs
xcore vdd vdd vdd vdd vdd vdd vss inp inn vrefp vrefn vcm ibias clk bs honedslew_core
.ends honedslew
