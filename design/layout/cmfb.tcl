source design/layout/drawing.tcl

# CAPACITORS
# The top plate leaves on metal4 and drops to metal3 below the plate, the bottom plate leaves on
# its own metal3. Both run down to their tracks.
proc cap {name w l top bottom x channel} {
    set base [expr {$::y - $::margin - $l - 0.4}]
    box [um $x] [um $base] [um $x] [um $base]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set plate [expr {$x + 0.2 + $w / 2.0}]
    set drop [expr {$base - 1.6}]
    rect m4 [expr {$plate - 0.2}] [expr {$base + 0.5}] [expr {$plate + 0.2}] [expr {$drop - 0.2}]
    square via3 $plate $drop 0.16
    square m3 $plate $drop 0.2
    riser $top $plate $drop $channel m3
    set edge [expr {$x + $w + 1.2}]
    rect m3 [expr {$edge - 0.2}] [expr {$base + 0.1}] [expr {$edge + 0.2}] $base
    riser $bottom $edge [expr {$base + 0.05}] $channel m3
    set ::bottom [expr {min($::bottom, $drop - $::margin)}]
    return [expr {$x + $w + 3.2}]
}

start cmfb

# DEVICE TABLE
# p1 pairs load Cr from vcm and vtrim, p2 pairs put it across the output and vctrl
foreach {first plate base output} {1 rtp rbp outp 5 rtn rbn outn} {
    foreach {index phase from to} [list 0 p1 $plate vcm 1 p1 $base vtrim 2 p2 $plate $output 3 p2 $base vctrl] {
        set number [expr {$first + $index}]
        dev MN$number nfet_01v8 0.42 0.15 1 $from $phase $to
        dev MP$number pfet_01v8 0.42 0.15 1 $from ${phase}b $to
    }
}

# FLOORPLAN, TOP TO BOTTOM
set x [cap CCP 5 5 outp vctrl 0 s1]
set x [cap CRP 3.5 3.5 rtp rbp $x s1]
set x [cap CRN 3.5 3.5 rtn rbn $x s1]
cap CCN 5 5 outn vctrl $x s1
next
channel g1 {p1b p2b vdd}
row pswitch up 14.2 s1 g1 {MP3 MP1 MP2 MP4 MP8 MP6 MP5 MP7}
next
channel s1 {outp rtp vcm rbp vtrim vctrl rbn rtn outn}
row nswitch down 14.2 s1 g2 {MN3 MN1 MN2 MN4 MN8 MN6 MN5 MN7}
next
channel g2 {vss p1 p2}

ring nwell pswitch g1
ring psub nswitch g2

finish
foreach {net channel} {vdd g1 vss g2 outp s1 outn s1 vcm s1 vtrim s1 vctrl s1 p1 g2 p1b g1 p2 g2 p2b g1} {
    pin $net $channel
}
save cmfb
