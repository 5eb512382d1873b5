honedslew OTA1 offset and idle current testbench, one mismatch draw

.include ../design/spice/honedslew.sp

.param tclk={1/32768}

* SUPPLIES AND BIAS FROM A RAMP
vsupply vdd 0 pwl(0 0 2u {vdd})
vota vdd_ota 0 pwl(0 0 2u {vdd})
iref ibias 0 pwl(0 0 2u 5n)
xbias vdd 0 ibias ib1 ib2 bias
vcm_source cm_source 0 dc 0.9
rcm cm_source vcm 1k

* PHASES FOR THE SWITCHED-CAPACITOR CMFB, 5 NS EDGES AND 40 NS GAPS
vp1 p1 0 pulse(0 {vdd} 5u 5n 5n {tclk/2-50n} {tclk})
vp1b p1b 0 pulse({vdd} 0 5u 5n 5n {tclk/2-50n} {tclk})
vp2 p2 0 pulse(0 {vdd} {5u+tclk/2} 5n 5n {tclk/2-50n} {tclk})
vp2b p2b 0 pulse({vdd} 0 {5u+tclk/2} 5n 5n {tclk/2-50n} {tclk})

* OTA1 IN UNITY DIFFERENTIAL FEEDBACK
* The inputs sit at vcm, as the summing nodes do, and carry the differential output back, so the
* differential input settles at the input-referred offset.
xota vdd_ota 0 inp inn outp outn vcm ib1 p1 p1b p2 p2b ota_core
efeedp inp 0 vol='v(vcm)-(v(outp)-v(outn))/2'
efeedn inn 0 vol='v(vcm)+(v(outp)-v(outn))/2'
cloadp outp 0 1p
cloadn outn 0 1p

* MEASUREMENT, CYCLES 74 TO 80
* The output common mode rises from ground at about 1.3 mV/us, the rate that a steered quarter
* of the sink gives into 1 pF, so it needs about 25 cycles to reach vcm, and longer in a draw
* whose steered current is short. The drift over the window shows whether it has settled.
.tran 20n {5u+80*tclk} 0 1u uic
.meas tran offset_mv avg par('(v(inp)-v(inn))*1e3') from={5u+74*tclk} to={5u+80*tclk}
.meas tran idle_current_na avg par('i(vota)*-1e9') from={5u+74*tclk} to={5u+80*tclk}
.meas tran output_cm_mv avg par('((v(outp)+v(outn))/2-v(vcm))*1e3') from={5u+74*tclk} to={5u+80*tclk}
.meas tran cm_first find par('(v(outp)+v(outn))/2') at={5u+74*tclk}
.meas tran cm_last find par('(v(outp)+v(outn))/2') at={5u+80*tclk}
.meas tran output_cm_drift_mv param='(cm_last-cm_first)*1e3'

.end
