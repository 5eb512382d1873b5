set folder build/layout
file mkdir $folder

# RULES
set gap 0.6            ;# diffusion to diffusion inside a row
set margin 1.2         ;# device outline to band edge, room for the guard ring
set pitch 0.6          ;# metal2 track pitch
set halo 0.45          ;# device outline to guard ring

# DRAWING
proc ongrid {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {format %.3fum [ongrid $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICE TABLE
# A row entry "-" is a dummy of its neighbour's size, with every terminal on the body net.
proc dev {name model w l nf drain gate source} {
    set ::device($name) [list $model $w $l $nf $drain $gate $source]
}

proc start {cell} {
    load $cell -silent
    array unset ::track
    array unset ::span
    array unset ::rowbox
    set ::risers {}
    set ::y 0.0
    set ::bottom 0.0
    set ::count 0
}

# CHANNELS
# Tracks are listed top to bottom: nets of the row above first, nets of the row below last.
# A "-" leaves a track empty, to keep two nets apart.
proc channel {name nets} {
    set y [expr {$::y - 0.7}]
    foreach net $nets {
        if {$net ne "-"} {set ::track($name,$net) $y}
        set y [expr {$y - $::pitch}]
    }
    set ::y [expr {$y + $::pitch - 0.7}]
    set ::bottom $::y
}

proc next {} {set ::y $::bottom}

proc reach {channel net x} {
    if {![info exists ::track($channel,$net)]} {error "no track for $net in $channel"}
    if {[info exists ::span($channel,$net)]} {
        lassign $::span($channel,$net) lo hi
        set ::span($channel,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set ::span($channel,$net) [list $x $x]
    }
    return $::track($channel,$net)
}

proc riser {net x y channel {layer m1}} {lappend ::risers [list $net [ongrid $x] $y $channel $layer]}

# ROWS
# "up" rows face their gates to the channel above and their sources and drains to the one below,
# "down" rows the other way. A row is centred on the x given, and its devices share the diffusion
# line on the source-drain side.
proc row {name orient centre sdchannel gatechannel names} {
    set specs {}
    set last [llength $names]
    for {set i 0} {$i < $last} {incr i} {
        set entry [lindex $names $i]
        if {$entry eq "-"} {
            set neighbour [lindex $names [expr {$i == 0 ? 1 : $i - 1}]]
            lassign $::device($neighbour) model w l
            set body [expr {[string match *pfet* $model] ? "vdd" : "vss"}]
            lappend specs [list dummy $model $w $l 1 $body $body $body]
        } else {
            lappend specs [concat [list $entry] $::device($entry)]
        }
    }

    set pmos [string match *pfet* [lindex $specs 0 1]]
    set outer [expr {$pmos ? 0.31 : 0.13}]
    set inner [expr {$pmos ? 0.5 : 0.44}]
    set contact [expr {$pmos ? 0.32 : 0.275}]
    set well [expr {$pmos ? 0.18 : 0.0}]
    set widest 0
    foreach spec $specs {set widest [expr {max($widest, [lindex $spec 2])}]}
    if {$orient eq "up"} {
        set line [expr {$::y - $::margin - $widest - $inner}]
        set low [expr {$line - $outer - $::margin}]
        set side -1
    } else {
        set line [expr {$::y - $::margin - $outer}]
        set low [expr {$line - $widest - $inner - $::margin}]
        set side 1
    }
    set ::bottom [expr {min($::bottom, $low)}]

    set total [expr {-$::gap}]
    foreach spec $specs {
        set total [expr {$total + [lindex $spec 4] * ([lindex $spec 3] + 0.29) + 0.29 + $::gap}]
    }
    set left [ongrid [expr {$centre - $total / 2.0}]]
    set box {}
    foreach spec $specs {
        lassign $spec device model w l nf drain gate source
        set finger [expr {$l + 0.29}]
        set length [expr {$nf * $finger + 0.29}]
        set height [expr {$w + $outer + $inner}]
        set base [expr {$orient eq "up" ? $line - $outer : $line + $outer - $height}]
        box [um [expr {$left - $well}]] [um $base] [um [expr {$left - $well}]] [um $base]
        set instance [format %s_%d $device [incr ::count]]
        magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf $nf guard 0 \
            topc [expr {$orient eq "up"}] botc [expr {$orient eq "down"}]
        lappend box [list [expr {$left - $well}] $base [expr {$left + $length + $well}] [expr {$base + $height}]]

        # terminals, mirrored in the right half of the row
        set flip [expr {$left + $length / 2.0 > $centre ? -1 : 1}]
        if {$flip < 0 && $nf % 2} {lassign [list $source $drain] drain source}
        set far [expr {$line - $side * $w}]
        set bar [expr {$far - $side * $contact}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$left + 0.145 + $k * $finger}]
            riser [expr {$k % 2 ? $source : $drain}] $cx [expr {$line - $side * 0.1}] $sdchannel
        }
        set first [expr {$left + 0.29 + $l / 2.0}]
        set lastbar [expr {$first + ($nf - 1) * $finger}]
        set half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
        if {$nf > 1} {
            rect m1 [expr {$first - $half}] [expr {$bar - 0.115}] [expr {$lastbar + $half}] [expr {$bar + 0.115}]
        }
        if {$device eq "dummy"} {
            # tie the gate bar to both source-drain strips
            rect m1 [expr {$left + 0.03}] [expr {$far + $side * 0.2}] \
                [expr {$left + $length - 0.03}] [expr {$bar - $side * 0.115}]
        } else {
            # gates leave a quarter length off centre, so that facing rows can cross in one channel
            riser $gate [expr {($first + $lastbar) / 2.0 - $flip * $side * $l / 4.0}] $bar $gatechannel
        }
        set left [expr {$left + $length + $::gap}]
    }

    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $box {
        lassign $b a c d e
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]; set y2 [expr {max($y2, $e)}]
    }
    set ::rowbox($name) [list $x1 $y1 $x2 $y2]
}

# GUARD RINGS
# A p+ ring to vss around NMOS groups, an n-well tap ring to vdd around PMOS groups. The ring is
# tied at its lower left corner, or its upper left corner when the channel is above.
proc ring {kind rows channel} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rows {
        lassign $::rowbox($r) a c d e
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]; set y2 [expr {max($y2, $e)}]
    }
    set x1 [expr {$x1 - $::halo - 0.17}]; set y1 [expr {$y1 - $::halo - 0.17}]
    set x2 [expr {$x2 + $::halo + 0.17}]; set y2 [expr {$y2 + $::halo + 0.17}]
    if {$kind eq "nwell"} {
        set tap nsd; set cut nsc; set net vdd
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    } else {
        set tap psd; set cut psc; set net vss
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}]  $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.17}] $y2  [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] [expr {$y1 + 0.17}] \
                            [expr {$x1 + 0.3}] [expr {$y2 - 0.17}] [expr {$x2 - 0.3}] $y2 \
                            $x1 [expr {$y1 + 0.3}] [expr {$x1 + 0.17}] [expr {$y2 - 0.3}] \
                            [expr {$x2 - 0.17}] [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]] {
        rect $cut $a $b $c $d
    }
    set cx [expr {$x1 + 0.085}]
    set cy [expr {[reach $channel $net $cx] > $y2 ? $y2 - 0.085 : $y1 + 0.085}]
    square mcon $cx $cy 0.085
    rect m1 [expr {$cx - 0.13}] [expr {$cy - 0.145}] [expr {$cx + 0.13}] [expr {$cy + 0.145}]
    riser $net $cx $cy $channel
}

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

# WIRING
proc trunk {net x} {
    set ys {}
    foreach key [array names ::track *,$net] {
        lappend ys [reach [lindex [split $key ,] 0] $net $x]
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {square via2 $x $y 0.14}
}

proc finish {} {
    set drawn {}
    set clashes {}
    foreach r $::risers {
        lassign $r net x y channel layer
        set ty [reach $channel $net $x]
        set end [expr {$ty > $y ? $ty + 0.19 : $ty - 0.19}]
        set low [expr {min($y, $end)}]
        set high [expr {max($y, $end)}]
        foreach d $drawn {
            lassign $d other ox olow ohigh olayer
            set apart [expr {abs($ox - $x)}]
            set clear [expr {$layer eq "m1" ? 0.4 : 0.7}]
            if {$olayer eq $layer && $apart < $clear && ($other ne $net || $apart > $clear - 0.14)
                    && $low < $ohigh + 0.14 && $high > $olow - 0.14} {
                lappend clashes "$net and $other at x = $x in $channel"
            }
        }
        lappend drawn [list $net $x $low $high $layer]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
            square via1 $x $ty 0.13
        } else {
            rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $end
            square via2 $x $ty 0.14
        }
    }
    if {[llength $clashes]} {error "risers cross: [join $clashes {; }]"}
    foreach key [array names ::span] {
        lassign $::span($key) lo hi
        set y $::track($key)
        rect m2 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
    }
}

# Ports are labelled on their tracks, inner nets that testbenches reach by name likewise.
proc pin {net channel {port 1}} {
    set y $::track($channel,$net)
    set x [lindex $::span($channel,$net) 0]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal2
    if {$port} {port make}
}

proc save {cell} {
    select top cell
    gds write $::folder/$cell.gds
}

# OTA
start ota

# input pair, four fingers a side
dev M1A nfet_01v8 1 7 1 da inp tail
dev M1B nfet_01v8 1 7 1 db inn tail
# loads and mirrors, two fingers each
dev MPDA pfet_01v8 3.5 4 1 da da vdd
dev MPOA pfet_01v8 3.5 4 1 outp da vdd
dev MPXA pfet_01v8 3.5 4 1 xa da vdd
dev MPDB pfet_01v8 3.5 4 1 db db vdd
dev MPOB pfet_01v8 3.5 4 1 outn db vdd
dev MPXB pfet_01v8 3.5 4 1 xb db vdd
# cross mirrors and CMFB sinks, two fingers each
dev MNXA nfet_01v8 2 7 1 ka xa vss
dev MNMA nfet_01v8 1.77 7 1 ma xa vss
dev MNSA nfet_01v8 0.5 7 1 sa xa vss
dev MNXB nfet_01v8 2 7 1 kb xb vss
dev MNMB nfet_01v8 1.77 7 1 mb xb vss
dev MNSB nfet_01v8 0.5 7 1 sb xb vss
# cascodes and CMFB steering
dev MXCA nfet_01v8_lvt 5 0.5 4 xa vtrim ka
dev MCA nfet_01v8_lvt 5 0.5 4 outn vtrim ma
dev MSCA nfet_01v8_lvt 5 0.5 1 outn vctrl sa
dev MSTA nfet_01v8_lvt 5 0.5 1 vdd vtrim sa
dev MXCB nfet_01v8_lvt 5 0.5 4 xb vtrim kb
dev MCB nfet_01v8_lvt 5 0.5 4 outp vtrim mb
dev MSCB nfet_01v8_lvt 5 0.5 1 outp vctrl sb
dev MSTB nfet_01v8_lvt 5 0.5 1 vdd vtrim sb
# bias mirror
dev MB nfet_01v8 2 8 1 ib ib vss
dev MT nfet_01v8 2 8 1 tail ib vss
dev MSAT nfet_01v8 2 8 1 ta ib vss
dev MSBT nfet_01v8 2 8 1 tb ib vss
# sensing pairs
dev MA1 nfet_01v8 2 6 1 xas inp ta
dev MA2 nfet_01v8 2 6 1 pa inn ta
dev MB1 nfet_01v8 2 6 1 xbs inn tb
dev MB2 nfet_01v8 2 6 1 pb inp tb
dev MPA pfet_01v8 3 4 1 pa pa vdd
dev MPAM pfet_01v8 3 4 1 xas pa vdd
dev MPB pfet_01v8 3 4 1 pb pb vdd
dev MPBM pfet_01v8 3 4 1 xbs pb vdd
# trim bias replica
dev MR0 nfet_01v8 0.42 8 1 r1 ib vss
dev MR1 pfet_01v8 1 4 1 r1 r1 vdd
dev MR2 pfet_01v8 1.5 4 1 vtrim r1 vdd
dev MR3 nfet_01v8 0.42 15 1 vtrim vtrim vss
# boost path
dev MKA nfet_01v8 0.42 8 1 pa ib vss
dev MKB nfet_01v8 0.42 8 1 pb ib vss
dev MDA pfet_01v8 0.42 0.5 1 xas xas vdd
dev MDOA pfet_01v8 0.42 0.5 1 ya xas vdd
dev MDB pfet_01v8 0.42 0.5 1 xbs xbs vdd
dev MDOB pfet_01v8 0.42 0.5 1 yb xbs vdd
dev MBDA nfet_01v8 0.6 0.25 1 ya ya vss
dev MBOA nfet_01v8 0.6 0.25 1 tail ya vss
dev MBDB nfet_01v8 0.6 0.25 1 yb yb vss
dev MBOB nfet_01v8 0.6 0.25 1 tail yb vss
dev MGA nfet_01v8 0.42 0.15 1 ya p1 vss
dev MGB nfet_01v8 0.42 0.15 1 yb p1 vss
dev MOFFA nfet_01v8 0.42 15 1 ya ib vss
dev MOFFB nfet_01v8 0.42 15 1 yb ib vss

# FLOORPLAN, TOP TO BOTTOM
# The two halves mirror about x = 0. The input quad sits right under the loads, so that the load
# nodes da and db stay short.
channel g0 {da - - db}
row pmain up 0 s1 g0 {- MPOA MPOB MPXA MPXB MPDA MPDB MPDB MPDA MPXB MPXA MPOB MPOA -}
next
channel s1 {outp - xa vdd xb - outn - da - db - tail vss xas pa ta}
row quadtop down 0 s1 g4 {- M1A M1B M1B M1A -}
row sensea down 43 s1 g4 {- MA1 MA2 -}
next
channel g4 {inp inn}
row quadbottom up 0 s5 g4 {- M1B M1A M1A M1B -}
row senseb up 43 s5 g4 {- MB1 MB2 -}
next
channel s5 {da - db - tail vss pb xbs tb ka kb ma mb sa sb xa xb outn outp vdd}
row cascode down 0 s5 g2 {MXCA MCA MSCA MSTA MSTB MSCB MCB MXCB}
next
channel g2 {vctrl vtrim vss xa - xb}
row mirror up 0 s3 g2 {- MNSA MNSB MNXA MNXB MNMA MNMB MNMB MNMA MNXB MNXA MNSB MNSA -}
next
channel s3 {sa ka ma mb kb sb vss tail ib ta tb}
row bias down 0 s3 g6 {- MSAT MSBT MT MT MB MT MT MT MSBT MSAT -}
next
channel g6 {ib vtrim ya p1 yb}
row boost up 0 s7 g6 {- MBOA MBOA MBOA MBOA MBOA MBOA MBOA MBOA MBDA MGA
                        MGB MBDB MBOB MBOB MBOB MBOB MBOB MBOB MBOB MBOB -}
row smalla up -35 s7 g6 {MOFFA MKA MR0}
row smallb up 38 s7 g6 {MR3 MKB MOFFB}
next
channel s7 {tail vss pa pb r1 ya yb vtrim xas xbs vdd}
# The short excess-mirror devices need a wider gap, or their drain risers come too close. They
# set only the boost strength, so the row has no dummies.
set gap 1.1
row boostp down 0 s7 g8 {MDOA MDOA MDA MDOA MDOB MDB MDOB MDOB}
set gap 0.6
row sensep down 36 s7 g8 {- MPAM MPA MR1 MR2 MPB MPBM -}
next
channel g8 {xas pa r1 pb xbs}

ring nwell pmain s1
ring psub {quadtop quadbottom} s5
ring psub {sensea senseb} s5
ring psub cascode g2
ring psub mirror s3
ring psub bias s3
ring psub {boost smalla smallb} s7
ring nwell boostp s7
ring nwell sensep s7

# vertical straps on metal3
foreach {net x} {da -8.18 db 8.18 xa -25.7 xb 25.7 outn -27.5 outp 27.5 vdd -29.0 vss -30.2 tail 0.0
                 ka -9.4 ma -5.4 sa -1.3 sb 1.3 mb 5.4 kb 9.4 ib -8.7 ya -4.0 yb 4.0
                 xas 21.2 vtrim 22.4 xbs 24.5 pa 33.5 r1 32.0 tb 40.0 ta 43.0 pb 46.0} {
    trunk $net $x
}

finish
foreach {net channel} {vdd s1 vss s3 inp g4 inn g4 outp s1 outn s1 ib g6 vctrl g2 vtrim g2 p1 g6} {
    pin $net $channel
}
foreach {net channel} {tail s5 ya g6 yb g6} {
    pin $net $channel 0
}
save ota

# CMFB
start cmfb

# switches: p1 pairs load Cr from vcm and vtrim, p2 pairs put it across the output and vctrl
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
quit -noprompt
