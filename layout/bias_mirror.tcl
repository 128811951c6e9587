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
set short [unit sg13g2::rppd w 0.5 l 20 bar 0 guard 0 vias 0 doports 0]
set pair [unit sg13g2::rppd w 0.5 l 20 nx 2 bar 0 guard 0 vias 0 doports 0]
set emitter [unit sg13g2::rppd w 2 l 0.5 bar 0 guard 0 doports 0]
set cbout [unit sg13g2::cap_cmim w 20 l 20 wmax 75 lmax 75 doports 0]
set cbdrv [unit sg13g2::cap_cmim w 40 l 40 wmax 75 lmax 75 doports 0]

# make the ballast meander, seven bars that Metal1 joins in series
# The six extra heads add 0.58 % to one straight 287 um bar. Each bar is therefore 40.76 um
# rather than 41 um, and the meander simulates within 0.01 % of the schematic's 287 um.
set meander [unit sg13g2::rppd w 0.5 l 40.76 nx 7 bar 0 guard 0 vias 0 doports 0]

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
    -20.3 2 -18.435
    -10.15 2 -9.885
    0 1 -0.49
    8.3 2 9.885
    18.45 2 18.435
    28.6 2 dummy
}
foreach {x emitters base} $npns {
    put npn13G2_nx$emitters $x 0
    set edge [expr {$emitters == 2 ? 2.775 : 0.925}]

    # drop the emitter to the gnd rail
    stack via2 [expr {$x - 0.725}] -0.4 [expr {$x + $edge - 0.2}] 0.4

    if {$base eq "dummy"} {
        # tie the dummy's collector, base and emitter together on Metal2
        rect m2 [expr {$x - 0.925}] -1.26 [expr {$x + $edge}] 1.46
        rect via1 [expr {$x - 0.7}] 1.14 [expr {$x + $edge - 0.225}] 1.34
        rect via1 [expr {$x - 0.7}] -1.24 [expr {$x + $edge - 0.225}] -1.04
    } else {
        # run the collector up to the vb_out rail and the base down to its ballast
        rect m1 [expr {$x - 0.925}] 1.01 [expr {$x + $edge}] 5.4
        stack {via1 via2} [expr {$x - 0.725}] 4.5 [expr {$x + $edge - 0.2}] 5.2
        rect m1 [expr {$base - 0.23}] -8.905 [expr {$base + 0.23}] -1.02
    }
}

# draw the gnd and vb_out rails and the substrate taps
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

# place the 20 um ballasts under the bases, two in series for q5
puts "bias_mirror: ballasts"
foreach x {-18.435 -9.885 9.885 18.435} {
    hint [put $short $x -19]
    rect m1 [expr {$x - 0.23}] -31.125 [expr {$x + 0.23}] -29.095
}
hint [put $pair 0 -19]
rect m1 -0.72 -29.385 0.72 -29.095

# place the 287 um ballasts of q1, q3, q5 (two), q4 and q2, and join their bars
# The left three run from bottom left to top right and the right three from bottom right to
# top left, so the base ends lie in mirror image under the bases.
set top -30.98
set bottom -72.22
foreach {x mirrored} {-21.375 0 -12.825 0 -4.275 0 4.275 1 12.825 1 21.375 1} {
    hint [put $meander $x -51.6]
    for {set i 0} {$i < 6} {incr i} {
        set xa [expr {$x + ($i - 3) * 0.98}]
        set y [expr {($i + $mirrored) % 2 == 0 ? $top : $bottom}]
        rect m1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xa + 1.21}] [expr {$y + 0.145}]
    }
}

# join q5's two long ballasts at the top, then run up to its short pair
rect m1 -1.565 -31.125 1.565 -30.835
rect m2 7.015 -72.45 8.8 -72.0
rect m2 8.3 -72.45 8.8 -8.54
rect m2 0.29 -8.98 8.8 -8.54
head 7.215 $bottom
head 0.49 -8.76

# place the range switches of q3, q5 and q4, turned so the drain runs straight up
puts "bias_mirror: range switches"
set y -76
foreach {end side} {-15.765 1 -7.215 1 15.765 -1} {
    set x [expr {$end + $side * 0.255}]
    put $switch $x $y 180
    rect m2 [expr {$end - 0.1}] [expr {$y + 0.9}] [expr {$end + 0.1}] -72.2
    rect m2 [expr {$end - 0.2}] -72.45 [expr {$end + 0.2}] -72.0
    head $end $bottom
    rect m2 [expr {$x - 0.1}] [expr {$y - 1.75}] [expr {$x + 0.1}] [expr {$y - 0.98}]
    cut via2 [expr {$x + $side * 0.255}] [expr {$y + 0.1}]
    cut via2 $x [expr {$y - 1.125}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 1.4}] [expr {$x + 0.2}] [expr {$y - 0.85}]
    cut via3 $x [expr {$y - 1.125}]
}

# feed the ballasts of q1 and q2 straight from vb_out
foreach x {-24.315 24.315} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] -72.2
    rect m2 [expr {$x - 0.2}] -72.45 [expr {$x + 0.2}] -72.0
    head $x $bottom
    cut via2 $x [expr {$y + 0.1}]
}
rect m3 -24.8 [expr {$y - 0.5}] 38 [expr {$y + 0.7}]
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
set y -95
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
put $cbdrv -8 -103
put $cbout 28 -97

# feed vb_drv through a TopVia1 stack left of its cmim
rect m4 -41 -89.6 -30.6 -86.6
stack via4 -33.4 -89.4 -30.8 -86.8
rect {m5 m6} -33.6 -89.6 -30.6 -86.6
rect via5 -33.2 -89.2 -31.0 -87.0
rect m6 -33.6 -89.6 -25 -86.8

# feed vb_out through a TopVia1 stack above its cmim
rect m4 29.9 -84.6 38 -81.4
stack via4 30.1 -84.4 32.9 -81.6
rect {m5 m6} 29.9 -84.6 33.1 -81.4
rect via5 30.3 -84.2 32.7 -81.8
rect m6 29.9 -88 33.1 -81.4

# join the bottom plates on Metal5 and take them to the gnd strap
rect m5 12 -107.6 18 -100
rect m5 -44 -123.6 -28 -118
stack via4 -43.8 -123.4 -42.2 -118.2

# draw the straps
strap gnd -124 54.5
strap vb_drv -96 38.7
strap vgp 15.7 50.1
strap range_sel -77.5 -5.25
strap vb_out -84.6 36.1
strap vdig -79.1 55

# label the ports on metal
rect m3 -20 51.9 -19 52.8
label idac c m3
rect m4 -35 -40 -33 -39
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
