# bias_mirror layout

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    foreach layer $layers {paint $layer}
}

# paint one via cut centred on x y
proc cut {via x y} {
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# land Metal2 on a resistor head
# With vias 0 the head's own Metal1 covers only its contacts, so the via gets a Metal1 pad.
proc head {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 0.23}] [expr {$y + 0.145}]
    cut via1 $x $y
}

# land Metal2 along the head of a 4 um wide resistor
proc wide {x y} {
    rect m1 [expr {$x - 1.98}] [expr {$y - 0.145}] [expr {$x + 1.98}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 1.8}] [expr {$y - 0.1}] [expr {$x + 1.8}] [expr {$y + 0.1}]
}

# stack vias over one area, each with metal 0.1 um around it
proc stack {vias x1 y1 x2 y2} {
    set below {via1 m1 via2 m2 via3 m3 via4 m4}
    set above {via1 m2 via2 m3 via3 m4 via4 m5}
    foreach via $vias {
        set layers [list [dict get $below $via] [dict get $above $via]]
        rect $layers [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect $via $x1 $y1 $x2 $y2
    }
}

# place a cell by its origin and return its box
proc put {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
    return [box values]
}

# draw a kit device once and keep its cell for put
proc unit {gencell args} {
    box values 0 0 0 0
    magic::gencell $gencell scratch {*}$args
    set name [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $name
}

# add an EXTBlock hint 0.18 um around a resistor
# Magic leaves this layer out of its GDS for rppd, and a mask hint on the top cell puts it back.
set hints {}
proc hint {area} {
    global hints
    foreach {x1 y1 x2 y2} $area {}
    foreach edge [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
        lappend hints [snap $edge]
    }
}

# read the kit's npn13G2 PCells as KLayout drew them
# Magic's own npn generator gives GDS that the kit's DRC deck refuses.
gds readonly true
gds read build/gds/npn13G2_nx1.gds
gds read build/gds/npn13G2_nx2.gds
load bias_mirror
units microns

# make the unit devices
set pmos [unit sg13g2::sg13_lv_pmos w 10 l 0.5 nf 1 guard 0 botc 0 doports 0]
set pdiode [unit sg13g2::sg13_lv_pmos w 10.875 l 0.5 nf 1 guard 0 botc 0 doports 0]
set nmos [unit sg13g2::sg13_lv_nmos w 4 l 1 nf 1 guard 0 botc 0 doports 0]
set switch [unit sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 guard 0 botc 0 doports 0]
set pulldown [unit sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 guard 0 botc 0 doports 0]
set feed [unit sg13g2::rppd w 0.5 l 1.7 bar 0 guard 0 vias 0 doports 0]
set ballast [unit sg13g2::rppd w 4 l 3.12 bar 0 guard 0 vias 0 doports 0]
set emitter [unit sg13g2::rppd w 2 l 0.5 bar 0 guard 0 doports 0]
set cbout [unit sg13g2::cap_cmim w 20 l 20 wmax 75 lmax 75 doports 0]
set cbdrv [unit sg13g2::cap_cmim w 40 l 40 wmax 75 lmax 75 doports 0]

# set the Metal4 straps, x from and to
set strap [dict create gnd {-44 -42} vb_drv {-41 -39} vgp {-38 -36} range_sel {-35 -33} \
    vb_out {36 38} vdig {39 41}]
proc strap {name y1 y2} {
    global strap
    foreach {x1 x2} [dict get $strap $name] {}
    rect m4 $x1 $y1 $x2 $y2
}
proc tap {name y1 y2 vias} {
    global strap
    foreach {x1 x2} [dict get $strap $name] {}
    stack $vias [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
}

# draw the PMOS mirror
# Diode (p), driver leg (d) and output leg (o) lie in three rows in common centroid about the
# centre of the array, with a dummy (x) at each row end. Unit fingers are 10 um (10.875 um in
# the diode) at a 1.5 um pitch, with the source stripe left and the drain stripe right.
puts "bias_mirror: PMOS array"
set rows {
    39 xodopododoodopodoodopdoodoodopododopodoododx
    26 xopodoodopodoododopodooodopododoodopodoodopox
    13 xdodoodopododopodoodoodpodoodopodoododopodox
}
set buses {p {2.9 4.7 vgp} x {0.3 2.1 vdig} d {-2.3 -0.5 vb_drv} o {-4.9 -3.1 vb_out}}

foreach {y pattern} $rows {
    set count [string length $pattern]
    set left [expr {-($count - 1) * 0.75}]
    set right [expr {-$left}]

    # place the fingers and drop them to the buses
    for {set i 0} {$i < $count} {incr i} {
        set kind [string index $pattern $i]
        set x [expr {$left + 1.5 * $i}]
        if {$kind eq "p"} {
            put $pdiode $x $y
            set pad 5.565
        } else {
            put $pmos $x $y
            set pad 5.125
        }
        foreach {side net} [list -0.44 x 0.44 $kind] {
            foreach {low high} [dict get $buses $net] break
            foreach dy {-0.4 0.4} {cut via2 [expr {$x + $side}] [expr {$y + ($low + $high) / 2 + $dy}]}
        }
        rect m2 [expr {$x - 0.14}] [expr {$y + $pad - 0.145}] \
            [expr {$x + 0.14}] [expr {$y + $pad + 0.375}]
        if {$kind eq "x"} {
            rect m1 [expr {$x - 0.215}] [expr {$y + 5.02}] [expr {$x + 0.215}] [expr {$y + 6.1}]
        } else {
            cut via2 $x [expr {$y + $pad}]
            rect m3 [expr {$x - 0.14}] [expr {$y + 4.6}] [expr {$x + 0.14}] [expr {$y + $pad + 0.145}]
        }
    }

    # run the buses out to their straps
    foreach kind {p x d o} {
        foreach {low high net} [dict get $buses $kind] {}
        foreach {x1 x2} [dict get $strap $net] {}
        if {$x1 < 0} {
            rect m3 $x1 [expr {$y + $low}] [expr {$right + 0.6}] [expr {$y + $high}]
        } else {
            rect m3 [expr {$left - 0.6}] [expr {$y + $low}] $x2 [expr {$y + $high}]
        }
        tap $net [expr {$y + $low + 0.2}] [expr {$y + $high - 0.2}] via3
    }

    # tap the n-well along the top of the row
    rect nsd [expr {$left - 0.6}] [expr {$y + 6.03}] [expr {$right + 0.6}] [expr {$y + 6.57}]
    rect nsc [expr {$left - 0.53}] [expr {$y + 6.1}] [expr {$right + 0.53}] [expr {$y + 6.5}]
    rect m1 [expr {$left - 0.6}] [expr {$y + 6.03}] 41 [expr {$y + 6.57}]
    tap vdig [expr {$y + 6.2}] [expr {$y + 6.4}] {via1 via2 via3}
}
rect nwell -34.5 6.9 34.5 46.1

# draw the NMOS input diode (a) and split device (b) in common centroid, dummies (x) at the ends
puts "bias_mirror: NMOS pair"
set y 51
set pattern xabaabax
set nbuses {a {0.9 1.8} x {-0.55 0.35} b {-2.0 -1.1}}
for {set i 0} {$i < 8} {incr i} {
    set kind [string index $pattern $i]
    set x [expr {-7.0 + 2.0 * $i}]
    put $nmos $x $y
    foreach {side net} [list -0.69 x 0.69 $kind] {
        foreach {low high} [dict get $nbuses $net] {}
        foreach dy {-0.23 0.23} {cut via2 [expr {$x + $side}] [expr {$y + ($low + $high) / 2 + $dy}]}
    }
    if {$kind eq "x"} {
        rect m1 [expr {$x - 0.215}] [expr {$y + 2.02}] [expr {$x + 0.215}] [expr {$y + 2.9}]
    } else {
        cut via2 $x [expr {$y + 2.125}]
        rect m3 [expr {$x - 0.2}] [expr {$y + 1.7}] [expr {$x + 0.2}] [expr {$y + 2.27}]
    }
}

# run idac to its port, the sources to gnd and the split drain to vgp
rect m3 -20 [expr {$y + 0.9}] 8.1 [expr {$y + 1.8}]
rect m3 -44 [expr {$y - 0.55}] 8.1 [expr {$y + 0.35}]
tap gnd [expr {$y - 0.35}] [expr {$y + 0.15}] via3
rect m3 -38 [expr {$y - 2.0}] 8.1 [expr {$y - 1.1}]
tap vgp [expr {$y - 1.8}] [expr {$y - 1.3}] via3

# tap the substrate along the top of the row
rect psd -8 [expr {$y + 2.8}] 8 [expr {$y + 3.34}]
rect psc -7.93 [expr {$y + 2.87}] 7.93 [expr {$y + 3.27}]
rect m1 -44 [expr {$y + 2.8}] 8 [expr {$y + 3.34}]
tap gnd [expr {$y + 2.97}] [expr {$y + 3.17}] {via1 via2 via3}

# place the npn13G2 references: dummy, q1, q3, q5 (half), q4, q2, dummy
# They form one row in common centroid, 1.6 um apart with a substrate tap in every gap.
puts "bias_mirror: references"
set npns {
    -30.45 2 dummy
    -20.3 2 q1
    -10.15 2 q3
    0 1 q5
    8.3 2 q4
    18.45 2 q2
    28.6 2 dummy
}
foreach {x emitters name} $npns {
    put npn13G2_nx$emitters $x 0
    set edge [expr {$emitters == 2 ? 2.775 : 0.925}]

    if {$name eq "dummy"} {
        # tie the dummy's collector, base and emitter together and drop them to the gnd rail
        stack via2 [expr {$x - 0.725}] -0.4 [expr {$x + $edge - 0.2}] 0.4
        rect m2 [expr {$x - 0.925}] -1.26 [expr {$x + $edge}] 1.46
        rect via1 [expr {$x - 0.7}] 1.14 [expr {$x + $edge - 0.225}] 1.34
        rect via1 [expr {$x - 0.7}] -1.24 [expr {$x + $edge - 0.225}] -1.04
    } else {
        # run the collector up to the vb_out rail
        rect m1 [expr {$x - 0.925}] 1.01 [expr {$x + $edge}] 5.4
        stack {via1 via2} [expr {$x - 0.725}] 4.5 [expr {$x + $edge - 0.2}] 5.2
    }
}

# draw the gnd and vb_out rails and the substrate taps
# The gnd rail on Metal3 crosses the references' emitters, which keep no via2 under it.
rect m3 -44 -0.6 33.8 0.6
tap gnd -0.4 0.4 via3
rect m3 -21.5 4.3 38 5.5
tap vb_out 4.5 5.3 via3
foreach x {-24.45 -14.3 -4.15 4.15 14.3 24.45} {
    rect psd [expr {$x - 0.4}] -2.8 [expr {$x + 0.4}] 2.8
    rect psc [expr {$x - 0.33}] -2.73 [expr {$x + 0.33}] 2.73
    rect m1 [expr {$x - 0.4}] -2.8 [expr {$x + 0.4}] 2.8
    stack {via1 via2} [expr {$x - 0.2}] -0.4 [expr {$x + 0.2}] 0.4
}

# place the low-range pull-downs on q3, q5 and q4, turned so the gate faces range_sel below
# Each drain joins its base line, and each source joins a substrate tap in the npn row.
foreach {x drain tap} {-11.3 0.255 -14.3 -2.2 0.255 -4.15 11.3 -0.255 14.3} {
    put $pulldown $x -5 180
    set source [expr {-$drain}]
    rect m1 [expr {$x + $drain - 0.13}] -5.2 [expr {$x + $drain + 0.13}] -4.8
    if {$drain > 0} {
        rect m1 [expr {$x + $drain}] -5.2 [expr {$x + $drain + 1.3}] -4.8
        rect m1 [expr {$tap - 0.4}] -5.2 [expr {$x + $source + 0.13}] -4.8
    } else {
        rect m1 [expr {$x + $drain - 1.3}] -5.2 [expr {$x + $drain}] -4.8
        rect m1 [expr {$x + $source - 0.13}] -5.2 [expr {$tap + 0.4}] -4.8
    }
    rect m1 [expr {$tap - 0.4}] -5.2 [expr {$tap + 0.4}] -2.8
    rect m2 [expr {$x - 0.1}] -6.25 [expr {$x + 0.1}] -5.48
    cut via2 $x -5.625
    rect m3 [expr {$x - 0.2}] -5.9 [expr {$x + 0.2}] -5.35
    cut via3 $x -5.625
}
rect m4 -35 -6.0 11.8 -5.25

# place the resistor units in two rows under the references, emitter ballasts above base feeds
# Both rows hold six units at one pitch in the order q1, q3, q5, q5, q4, q2, so q5's two units
# in series sit at the centre of each row.
puts "bias_mirror: ballasts and base feeds"
set columns {-20.3 -12.18 -4.06 4.06 12.18 20.3}
set ballast_y -11
set feed_y -18
foreach x $columns {
    hint [put $ballast $x $ballast_y]
    hint [put $feed $x $feed_y]
}

# run each emitter down on Metal2 to the top of its ballast
# Each feed leaves its emitter plate clear of the base line's via stack and the pull-down gates.
set feeds {
    -21.2 -19.3 -20.3
    -9.4 -7.4 -12.18
    -0.05 0.9 -4.06
    7.4 9.4 12.18
    19.3 21.2 20.3
}
foreach {left right x} $feeds {
    rect m2 $left [expr {$ballast_y + 3.3}] $right -0.5
    rect m2 [expr {min($left, $x - 1.98)}] [expr {$ballast_y + 1.6}] \
        [expr {max($right, $x + 1.98)}] [expr {$ballast_y + 3.3}]
    wide $x [expr {$ballast_y + 1.84}]
}

# join q5's two ballasts in series round the right of its feed
wide -4.06 [expr {$ballast_y - 1.84}]
rect m2 -6.04 [expr {$ballast_y - 2.1}] 1.7 [expr {$ballast_y - 1.6}]
rect m2 1.2 [expr {$ballast_y - 2.1}] 1.7 [expr {$ballast_y + 2.1}]
rect m2 1.2 [expr {$ballast_y + 1.6}] 6.04 [expr {$ballast_y + 2.1}]
wide 4.06 [expr {$ballast_y + 1.84}]

# tie the other ballast ends to a substrate tap rail on gnd
foreach x {-20.3 -12.18 4.06 12.18 20.3} {
    rect m1 [expr {$x - 1.98}] -14.1 [expr {$x + 1.98}] [expr {$ballast_y - 1.76}]
}
rect psd -24 -15.0 24 -14.46
rect psc -23.93 -14.93 23.93 -14.53
rect m1 -44 -16.0 24 -14.06
rect m2 -44 -16.0 24 -15.1
rect via1 -23.8 -15.75 23.8 -15.35
tap gnd -15.8 -15.3 {via1 via2 via3}

# run each base down to the top of its feed, on Metal3 over the ballast row
foreach {base x} {-18.435 -20.3 -9.885 -12.18 -0.49 -4.06 9.885 12.18 18.435 20.3} {
    rect m1 [expr {$base - 0.23}] -7.1 [expr {$base + 0.23}] -1.02
    stack {via1 via2} [expr {$base - 0.1}] -7.0 [expr {$base + 0.1}] -6.6
    rect m3 [expr {min($base, $x) - 0.2}] -7.1 [expr {max($base, $x) + 0.2}] -6.5
    rect m3 [expr {$x - 0.2}] [expr {$feed_y + 0.93}] [expr {$x + 0.2}] -6.5
    head $x [expr {$feed_y + 1.13}]
    rect m2 [expr {$x - 0.2}] [expr {$feed_y + 0.93}] [expr {$x + 0.2}] [expr {$feed_y + 1.33}]
    cut via2 $x [expr {$feed_y + 1.13}]
}

# join q5's two feeds in series
head -4.06 [expr {$feed_y - 1.13}]
rect m2 -4.26 [expr {$feed_y - 1.33}] 0.2 [expr {$feed_y - 0.93}]
rect m2 -0.2 [expr {$feed_y - 1.33}] 0.2 [expr {$feed_y + 1.33}]
rect m2 -0.2 [expr {$feed_y + 0.93}] 4.26 [expr {$feed_y + 1.33}]
head 4.06 [expr {$feed_y + 1.13}]

# place the range switches of q3, q5 and q4, turned so the drain runs straight up
puts "bias_mirror: range switches"
set y -23
foreach {end side} {-12.18 1 4.06 1 12.18 -1} {
    set x [expr {$end + $side * 0.255}]
    put $switch $x $y 180
    rect m2 [expr {$end - 0.1}] [expr {$y + 0.9}] [expr {$end + 0.1}] [expr {$feed_y - 1.13}]
    rect m2 [expr {$end - 0.2}] [expr {$feed_y - 1.33}] [expr {$end + 0.2}] [expr {$feed_y - 0.93}]
    head $end [expr {$feed_y - 1.13}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 1.75}] [expr {$x + 0.1}] [expr {$y - 0.98}]
    cut via2 [expr {$x + $side * 0.255}] [expr {$y + 0.1}]
    cut via2 $x [expr {$y - 1.125}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 1.4}] [expr {$x + 0.2}] [expr {$y - 0.85}]
    cut via3 $x [expr {$y - 1.125}]
}

# feed q1 and q2 straight from vb_out
foreach x {-20.3 20.3} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$feed_y - 1.13}]
    rect m2 [expr {$x - 0.2}] [expr {$feed_y - 1.33}] [expr {$x + 0.2}] [expr {$feed_y - 0.93}]
    head $x [expr {$feed_y - 1.13}]
    cut via2 $x [expr {$y + 0.1}]
}
rect m3 -20.8 [expr {$y - 0.5}] 38 [expr {$y + 0.7}]
tap vb_out [expr {$y - 0.3}] [expr {$y + 0.5}] via3
rect m4 -35 [expr {$y - 1.5}] 16 [expr {$y - 0.75}]

# tap the switches' n-well
rect nwell -17.5 [expr {$y - 3.4}] 17.5 [expr {$y + 1.8}]
rect nsd -17 [expr {$y - 3.0}] 17 [expr {$y - 2.46}]
rect nsc -16.93 [expr {$y - 2.93}] 16.93 [expr {$y - 2.53}]
rect m1 -17 [expr {$y - 3.0}] 41 [expr {$y - 2.46}]
tap vdig [expr {$y - 2.83}] [expr {$y - 2.63}] {via1 via2 via3}

# place the driver leg's diode-connected npn13G2 Nx=1
puts "bias_mirror: driver leg and bypass"
set x -34
set y -42
put npn13G2_nx1 $x $y

# join collector and base round the left side
rect m1 [expr {$x - 3.2}] [expr {$y - 1.26}] [expr {$x - 2.2}] [expr {$y + 1.25}]
rect m1 [expr {$x - 3.2}] [expr {$y + 1.01}] [expr {$x - 0.925}] [expr {$y + 1.25}]
rect m1 [expr {$x - 3.2}] [expr {$y - 1.26}] [expr {$x - 0.975}] [expr {$y - 1.02}]
stack {via1 via2 via3} [expr {$x - 3.0}] [expr {$y + 0.3}] [expr {$x - 2.4}] [expr {$y + 0.9}]
rect m4 -41 [expr {$y + 0.2}] [expr {$x - 2.3}] [expr {$y + 1.0}]

# run the emitter down to its rppd and the rppd to a substrate tap on gnd
hint [put $emitter $x [expr {$y - 7}]]
rect m2 [expr {$x - 0.925}] [expr {$y - 6.7}] [expr {$x + 0.925}] [expr {$y - 0.6}]
rect m1 [expr {$x - 0.98}] [expr {$y - 9.6}] [expr {$x + 0.98}] [expr {$y - 7.345}]
rect psd [expr {$x - 4}] [expr {$y - 9.6}] [expr {$x + 4}] [expr {$y - 9.06}]
rect psc [expr {$x - 3.93}] [expr {$y - 9.53}] [expr {$x + 3.93}] [expr {$y - 9.13}]
rect m1 -44 [expr {$y - 9.6}] [expr {$x + 4}] [expr {$y - 9.06}]
tap gnd [expr {$y - 9.43}] [expr {$y - 9.23}] {via1 via2 via3}

# place the bypass cmims, top plates fed through TopMetal1
put $cbdrv -8 -50
put $cbout 28 -44

# feed vb_drv through a TopVia1 stack left of its cmim
rect m4 -41 -36.6 -30.6 -33.6
stack via4 -33.4 -36.4 -30.8 -33.8
rect {m5 m6} -33.6 -36.6 -30.6 -33.6
rect via5 -33.2 -36.2 -31.0 -34.0
rect m6 -33.6 -36.6 -25 -33.8

# feed vb_out through a TopVia1 stack above its cmim
rect m4 29.9 -31.6 38 -28.4
stack via4 30.1 -31.4 32.9 -28.6
rect {m5 m6} 29.9 -31.6 33.1 -28.4
rect via5 30.3 -31.2 32.7 -28.8
rect m6 29.9 -35 33.1 -28.4

# join the bottom plates on Metal5 and take them to the gnd strap
rect m5 12 -54.6 18 -47
rect m5 -44 -70.6 -28 -65
stack via4 -43.8 -70.4 -42.2 -65.2

# draw the straps
strap gnd -71 54.5
strap vb_drv -43 38.7
strap vgp 15.7 50.1
strap range_sel -24.5 -5.25
strap vb_out -31.6 36.1
strap vdig -26.1 55

# label the ports on metal
rect m3 -20 51.9 -19 52.8
label idac c m3
rect m4 -35 -15 -33 -14
label range_sel c m4
rect m4 36 20 38 21
label vb_out c m4
rect m4 -41 20 -39 21
label vb_drv c m4
rect m4 39 54 41 55
label vdig c m4
rect m4 -44 53.5 -42 54.5
label gnd c m4

property MASKHINTS_EXTBLOCK $hints

select top cell
puts "bias_mirror: box [box values]"
gds write build/gds/bias_mirror.gds
puts "bias_mirror: wrote build/gds/bias_mirror.gds"
quit -noprompt
