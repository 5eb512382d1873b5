source design/layout/drawing.tcl
start ota

# DEVICE TABLE, ONE DRAWN UNIT A LINE
#   name   model          W     L    nf  drain  gate   source
# input pair, four units a side
dev M1A    nfet_01v8      1     7    1   da     inp    tail
dev M1B    nfet_01v8      1     7    1   db     inn    tail
# loads and mirrors, two units each
dev MPDA   pfet_01v8      3.5   4    1   da     da     vdd
dev MPOA   pfet_01v8      3.5   4    1   outp   da     vdd
dev MPXA   pfet_01v8      3.5   4    1   xa     da     vdd
dev MPDB   pfet_01v8      3.5   4    1   db     db     vdd
dev MPOB   pfet_01v8      3.5   4    1   outn   db     vdd
dev MPXB   pfet_01v8      3.5   4    1   xb     db     vdd
# cross mirrors and CMFB sinks, two units each
dev MNXA   nfet_01v8      2     7    1   ka     xa     vss
dev MNMA   nfet_01v8      1.77  7    1   ma     xa     vss
dev MNSA   nfet_01v8      0.5   7    1   sa     xa     vss
dev MNXB   nfet_01v8      2     7    1   kb     xb     vss
dev MNMB   nfet_01v8      1.77  7    1   mb     xb     vss
dev MNSB   nfet_01v8      0.5   7    1   sb     xb     vss
# cascodes and CMFB steering, two units each
dev MXCA   nfet_01v8_lvt  10    0.5  2   xa     vtrim  ka
dev MCA    nfet_01v8_lvt  10    0.5  2   outn   vtrim  ma
dev MSCA   nfet_01v8_lvt  2.5   0.5  1   outn   vctrl  sa
dev MSTA   nfet_01v8_lvt  2.5   0.5  1   vdd    vtrim  sa
dev MXCB   nfet_01v8_lvt  10    0.5  2   xb     vtrim  kb
dev MCB    nfet_01v8_lvt  10    0.5  2   outp   vtrim  mb
dev MSCB   nfet_01v8_lvt  2.5   0.5  1   outp   vctrl  sb
dev MSTB   nfet_01v8_lvt  2.5   0.5  1   vdd    vtrim  sb
# bias mirror, every unit
dev MB     nfet_01v8      1     8    1   ib     ib     vss
dev MT     nfet_01v8      2     8    1   tail   ib     vss
dev MSAT   nfet_01v8      2     8    1   ta     ib     vss
dev MSBT   nfet_01v8      2     8    1   tb     ib     vss
# sensing pairs and their loads
dev MA1    nfet_01v8      2     6    1   xas    inp    ta
dev MA2    nfet_01v8      2     6    1   pa     inn    ta
dev MB1    nfet_01v8      2     6    1   xbs    inn    tb
dev MB2    nfet_01v8      2     6    1   pb     inp    tb
dev MPA    pfet_01v8      3     4    1   pa     pa     vdd
dev MPAM   pfet_01v8      3     4    1   xas    pa     vdd
dev MPB    pfet_01v8      3     4    1   pb     pb     vdd
dev MPBM   pfet_01v8      3     4    1   xbs    pb     vdd
# trim bias replica
dev MR0    nfet_01v8      0.42  8    1   r1     ib     vss
dev MR1    pfet_01v8      1     4    1   r1     r1     vdd
dev MR2    pfet_01v8      1.5   4    1   vtrim  r1     vdd
dev MR3    nfet_01v8      0.42  15   1   vtrim  vtrim  vss
# boost path and sensing reset
dev MKA    nfet_01v8      0.42  8    1   pa     ib     vss
dev MKB    nfet_01v8      0.42  8    1   pb     ib     vss
dev MDA    pfet_01v8      0.42  0.5  1   xas    xas    vdd
dev MDOA   pfet_01v8      0.42  0.5  1   ya     xas    sda
dev MDB    pfet_01v8      0.42  0.5  1   xbs    xbs    vdd
dev MDOB   pfet_01v8      0.42  0.5  1   yb     xbs    sdb
dev MBDA   nfet_01v8      0.6   0.25 1   ya     ya     vss
dev MBOA   nfet_01v8      0.45  0.25 1   tail   ya     vss
dev MBDB   nfet_01v8      0.6   0.25 1   yb     yb     vss
dev MBOB   nfet_01v8      0.45  0.25 1   tail   yb     vss
dev MGA    nfet_01v8      0.42  0.15 1   ya     p1     vss
dev MGB    nfet_01v8      0.42  0.15 1   yb     p1     vss
dev MOFFA  nfet_01v8      0.42  15   1   ya     ib     vss
dev MOFFB  nfet_01v8      0.42  15   1   yb     ib     vss
dev MSXA   nfet_01v8      0.42  0.15 1   xas    p1     kxa
dev MKXA   nfet_01v8      0.42  2    1   kxa    ib     vss
dev MSXB   nfet_01v8      0.42  0.15 1   xbs    p1     kxb
dev MKXB   nfet_01v8      0.42  2    1   kxb    ib     vss
dev MSDA   pfet_01v8      1     0.15 1   sda    p1     vdd
dev MSDB   pfet_01v8      1     0.15 1   sdb    p1     vdd

# FLOORPLAN, TOP TO BOTTOM
# Each matched group is two rows, the A units left of centre in the upper row and right of it in
# the lower one. The input quad sits right under the loads, so that da and db stay short.
channel s0 {da|db - xa|xb outp|outn vdd}
row ptop down 0 s0 gp {- MPOA MPXA MPDA MPDB MPXB MPOB -}
next
channel gp {da - db}
row pbot up 0 s1 gp {- MPOB MPXB MPDB MPDA MPXA MPOA -}
next
channel s1 {outp xa vdd xb outn - db - tail - da - pa xas ta tb xbs pb vss}
row quadtop down 0 s1 g4 {- M1A M1B M1B M1A -}
row sensea down {left quadtop} s1 g4 {- MA2 MA1 -}
row senseb down {right quadtop} s1 g4 {- MB1 MB2 -}
next
channel g4 {inp vss inn}
row quadbottom up 0 s5 g4 {- M1B M1A M1A M1B -}
next
channel s5 {db tail da - - outp xa ka ma sa vdd sb mb kb xb outn vss}
row casctop down 0 s5 gc {- MXCA MCA MSCA MSTA MSTB MSCB MCB MXCB -}
next
channel gc {vtrim vctrl}
row cascbot up 0 s6 gc {- MXCB MCB MSCB MSTB MSTA MSCA MCA MXCA -}
next
channel s6 {outp xa vdd xb outn - ka ma sa sb mb kb - vss}
row mirtop down 0 s6 gm {- MNSA MNMA MNXA MNXB MNMB MNSB -}
next
channel gm {xa xb}
row mirbot up 0 s3 gm {- MNSB MNMB MNXB MNXA MNMA MNSA -}
next
channel s3 {ka ma sa sb mb kb - vss tail ib ta tb}
row bias down 0 s3 g6 {- MSAT MSBT MT MT MB MT MB MT MT MSAT MSBT -}
next
channel g6 {ib tail vss}
# Sixteen boost output units a side would make one row far wider than the bias row, so half of
# them face the others across a shared gate channel.
row boostout down 0 g6 gb {- MBOA MBOA MBOA MBOA MBOA MBOA MBOA MBOA
                             MBOB MBOB MBOB MBOB MBOB MBOB MBOB MBOB -}
next
channel gb {ya|yb ib vtrim p1}
row boost up 0 s7 gb {- MBOA MBOA MBOA MBOA MBOA MBOA MBOA MBOA MBDA MGA
                        MGB MBDB MBOB MBOB MBOB MBOB MBOB MBOB MBOB MBOB -}
row smalla up {left boost} s7 gb {MOFFA MKA MKXA MSXA MR0}
row smallb up {right boost} s7 gb {MR3 MSXB MKXB MKB MOFFB}
next
channel s7 {tail vss kxa|kxb pa pb r1 ya yb vtrim xas xbs sda|sdb vdd}
# The short excess-mirror devices need a wider gap, or their drain risers come too close. They
# set only the boost strength, so the row has no dummies. The supply switches sit at the centre,
# next to the p1 trunk, to keep p1 short below the xas and xbs gates.
row boostp down 0 s7 g8 {MDOA MDOA MDA MDOA MSDA MSDB MDOB MDB MDOB MDOB} 1.1
row sensepa down {left boostp} s7 g8 {- MPAM MPA MR1 -}
row sensepb down {right boostp} s7 g8 {- MR2 MPB MPBM -}
next
channel g8 {p1 xas pa r1 pb xbs}

ring nwell {ptop pbot} s0
ring psub {quadtop quadbottom} g4
ring psub sensea g4
ring psub senseb g4
ring psub {casctop cascbot} s6
ring psub {mirtop mirbot} s3
ring psub bias s3
ring psub {boostout boost smalla smallb} s7
ring nwell {boostp sensepa sensepb} s7

# TRUNKS ON METAL3
trunk tail [centre quadtop]
pairs quadtop {da db - - xa xb - - outp outn - - ma mb - - ka kb - - sa sb}
lanes ptop left {vdd}
lanes sensea right {ta xas pa}
lanes senseb left {tb xbs pb}
lanes bias left {vss ib}
lanes bias right {vtrim}
pairs boost {ya yb r1 p1}

finish
foreach {net channel} {vdd s0 vss s3 inp g4 inn g4 outp s5 outn s5 ib g6 vctrl gc vtrim gc p1 gb} {
    pin $net $channel
}
foreach {net channel} {tail s5 ya gb yb gb da gp db gp xa gm xb gm ka s3 kb s3 ma s3 mb s3 sa s3 sb s3
                       xas g8 xbs g8 pa g8 pb g8 ta s3 tb s3 sda s7 sdb s7} {
    pin $net $channel 0
}
save ota
