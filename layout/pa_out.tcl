# pa_out layout

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    foreach layer $layers {paint $layer}
}

# erase one layer of the cell's own paint over an area
proc clear {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    erase $layer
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

# land Metal2 across the head of a 4 um resistor
proc wide {x y} {
    rect m1 [expr {$x - 1.98}] [expr {$y - 0.145}] [expr {$x + 1.98}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 1.8}] [expr {$y - 0.1}] [expr {$x + 1.8}] [expr {$y + 0.1}]
}

# stack vias over one area, each with metal 0.1 um around it
proc stack {vias x1 y1 x2 y2} {
    set below {via1 m1 via2 m2 via3 m3 via4 m4}
    set above {via1 m2 via2 m3 via3 m4 via4 m5}
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    foreach via $vias {
        set layers [list [dict get $below $via] [dict get $above $via]]
        rect $layers [expr {$xa - 0.1}] [expr {$ya - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
        rect $via $xa $ya $xb $yb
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

# add an EXTBlock hint 0.18 um around a unit's two resistors
# Magic leaves this layer out of its GDS for rppd, and a mask hint on the top cell puts it back.
# One box a unit keeps the property under Magic's 2048-character command limit.
set hints {}
proc hint {areas} {
    global hints
    foreach {xa ya xb yb xc yc xd yd} $areas {}
    set x1 [expr {min($xa, $xc)}]
    set y1 [expr {min($ya, $yc)}]
    set x2 [expr {max($xb, $xd)}]
    set y2 [expr {max($yb, $yd)}]
    foreach edge [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
        lappend hints [snap $edge]
    }
}

# read the kit's npn13G2 PCells as KLayout drew them
# Magic's own npn generator gives GDS that the kit's DRC deck refuses.
gds readonly true
gds read build/gds/npn13G2_nx1.gds
gds read build/gds/npn13G2_nx2.gds
load pa_out
units microns

# make the unit devices
set cin [unit sg13g2::cap_cmim w 14 l 14 wmax 75 lmax 75 doports 0]
set cem [unit sg13g2::cap_cmim w 18 l 18 wmax 75 lmax 75 doports 0]
set cbypass [unit sg13g2::cap_cmim w 75 l 75 wmax 75 lmax 75 doports 0]
set feed [unit sg13g2::rppd w 0.5 l 1.7 bar 0 guard 0 vias 0 doports 0]
set ballast [unit sg13g2::rppd w 4 l 3.12 bar 0 guard 0 vias 0 doports 0]

# set the unit map, o an output unit and r a replica
# Both rows carry the same map, mirrored about the channel between them. It is symmetric about
# the row centre, so the replicas and the output units share one centroid in x and in y.
set map oorooooroooorooooroo
set pitch 10.15
set count [string length $map]
set right [expr {($count - 1) * $pitch}]

# set the heights in the upper row, measured from the channel centre
# The CB (collector towards the channel) sits under the CE, then the two tiers of input cmims,
# the base feed, the vb and vb_rep buses, the emitter ballast, the ballasts' gnd bus and the two
# tiers of emitter bypass cmims. Even units take the lower tier and odd units the upper one, so
# the cmims sit at twice the unit pitch.
set cb_y 4.58
set ce_y 13.29
set tiers {25.6 43.8}
set feed_y 54.2
set vb_bus {56.4 57.4}
set vb_rep_bus {58.0 58.8}
set ballast_y 61.6
set return_bus {64.2 65.7}
set bypass_tiers {76.9 98.7}
set islands {66.4 88.2}
set gnd_bus {11.6 16.3}
set vcas_bus {4.8 7.3}
set top [expr {[lindex $bypass_tiers 1] + 9.6}]

# draw one row, sign 1 above the channel and -1 below it
# Units are numbered in the order drawn, output units 1 to 32 and replica units 1 to 8, and each
# unit's CE collector, base and emitter carry the names that pa_out.sp gives them (e1, b1 and em1,
# er1, br1 and emr1).
set outputs 0
set replicas 0
proc row {sign} {
    global map pitch count right cin cem cbypass feed ballast cb_y ce_y tiers feed_y
    global vb_bus vb_rep_bus ballast_y return_bus bypass_tiers islands gnd_bus vcas_bus top
    global outputs replicas
    set flip [expr {$sign > 0 ? "v" : "0"}]
    proc y {value} "return \[expr {$sign * \$value}\]"

    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $pitch}]
        set kind [string index $map $i]
        if {$kind eq "o"} {set unit [incr outputs]} else {set unit r[incr replicas]}
        set tier [expr {$i % 2}]

        # place the CB under the CE, both centred on the unit
        put npn13G2_nx1 $x [y $cb_y] $flip
        put npn13G2_nx2 [expr {$x - 0.925}] [y $ce_y] $flip

        # run the CE collector down to the CB emitter on Metal2
        rect m1 [expr {$x - 1.85}] [y [expr {$ce_y - 2.5}]] [expr {$x + 1.85}] [y [expr {$ce_y - 1.02}]]
        rect via1 [expr {$x - 0.7}] [y [expr {$ce_y - 2.3}]] [expr {$x + 0.7}] [y [expr {$ce_y - 1.22}]]
        rect m2 [expr {$x - 0.925}] [y [expr {$cb_y - 0.77}]] [expr {$x + 0.925}] [y [expr {$ce_y - 1.02}]]
        rect m2 [expr {$x - 0.5}] [y [expr {$ce_y - 3.5}]] [expr {$x + 0.5}] [y [expr {$ce_y - 3.0}]]
        label e$unit c m2

        # take the CE emitter out on a Metal3 line beside the base spine
        # The line passes under the gnd bus, which is on Metal4 alone for that reason.
        stack via2 [expr {$x - 1.6}] [y [expr {$ce_y - 0.45}]] [expr {$x + 1.6}] [y [expr {$ce_y + 0.45}]]
        set reach [expr {$kind eq "o" ? [lindex $islands $tier] + 0.2 : $ballast_y - 1.64}]
        rect m3 [expr {$x + 0.9}] [y $ce_y] [expr {$x + 1.9}] [y $reach]
        rect m3 [expr {$x + 0.9}] [y [expr {$ce_y + 3.0}]] [expr {$x + 1.9}] [y [expr {$ce_y + 3.5}]]
        label em$unit c m3

        # take the base up the unit's spine to the base feed
        rect m1 [expr {$x - 0.5}] [y [expr {$ce_y + 1.02}]] [expr {$x + 0.5}] [y [expr {$ce_y + 2.0}]]
        stack via1 [expr {$x - 0.2}] [y [expr {$ce_y + 1.55}]] [expr {$x + 0.2}] [y [expr {$ce_y + 1.85}]]
        set foot [expr {$feed_y - 1.13}]
        rect m2 [expr {$x - 0.5}] [y [expr {$ce_y + 1.45}]] [expr {$x + 0.5}] [y [expr {$foot + 0.2}]]
        rect m2 [expr {$x - 0.5}] [y [expr {$ce_y + 3.0}]] [expr {$x + 0.5}] [y [expr {$ce_y + 3.5}]]
        label b$unit c m2

        # place the input cmim of an output unit and tie its bottom plate to the spine
        if {$kind eq "o"} {
            set cy [lindex $tiers $tier]
            put $cin [expr {$x + ($tier ? -0.5 : 0.5) * $pitch}] [y $cy]
            set plate [expr {$cy - 7.6}]
            rect m5 [expr {$x - 0.5}] [y [expr {$plate - 1.2}]] [expr {$x + 0.5}] [y $plate]
            stack {via2 via3 via4} [expr {$x - 0.2}] [y [expr {$plate - 1.0}]] [expr {$x + 0.2}] [y [expr {$plate - 0.6}]]
        }

        # place the base feed and the emitter ballast
        set near [put $feed $x [y $feed_y]]
        hint [concat $near [put $ballast $x [y $ballast_y]]]
        head $x [y $foot]

        # hang the feed on vb, or on vb_rep by Metal1 under the vb bus
        set neck [expr {$feed_y + 1.13}]
        if {$kind eq "o"} {
            head $x [y $neck]
            rect m2 [expr {$x - 0.2}] [y [expr {$neck - 0.2}]] [expr {$x + 0.2}] [y [lindex $vb_bus 1]]
        } else {
            rect m1 [expr {$x - 0.23}] [y [expr {$neck - 0.08}]] [expr {$x + 0.23}] [y [lindex $vb_rep_bus 1]]
        }

        # land the emitter line on the ballast's near head, the far head on the gnd return bus
        set head_em [expr {$ballast_y - 1.84}]
        set head_gnd [expr {$ballast_y + 1.84}]
        wide $x [y $head_em]
        stack via2 [expr {$x + 0.9}] [y [expr {$head_em - 0.1}]] [expr {$x + 1.9}] [y [expr {$head_em + 0.1}]]
        rect m2 [expr {$x - 1.98}] [y [expr {$head_em - 0.2}]] [expr {$x + 2.0}] [y [expr {$head_em + 0.2}]]
        wide $x [y $head_gnd]
        rect m2 [expr {$x - 1.98}] [y [expr {$head_gnd - 0.2}]] [expr {$x + 1.98}] [y [lindex $return_bus 1]]

        # place the emitter bypass of an output unit and take the emitter line up to its top plate
        # The Metal5 under each tier is one gnd strip, so the line rises to TopMetal1 on an
        # island just clear of the strip's inner edge.
        if {$kind eq "o"} {
            put $cem [expr {$x + ($tier ? -0.5 : 0.5) * $pitch}] [y [lindex $bypass_tiers $tier]]
            set island [lindex $islands $tier]
            stack {via3 via4} [expr {$x + 1.3}] [y [expr {$island - 0.1}]] [expr {$x + 1.5}] [y [expr {$island + 0.1}]]
            rect via5 [expr {$x + 1.09}] [y [expr {$island - 0.31}]] [expr {$x + 1.71}] [y [expr {$island + 0.31}]]
            rect m6 [expr {$x + 0.58}] [y [expr {$island - 0.82}]] [expr {$x + 2.22}] [y [expr {[lindex $bypass_tiers $tier] - 8.0}]]
        }
    }

    # tap the substrate between the CEs and at both ends, on gnd
    for {set i -1} {$i < $count} {incr i} {
        set x [expr {($i + 0.5) * $pitch}]
        rect psd [expr {$x - 0.4}] [y [expr {$ce_y - 2.8}]] [expr {$x + 0.4}] [y [expr {$ce_y + 2.8}]]
        rect psc [expr {$x - 0.33}] [y [expr {$ce_y - 2.73}]] [expr {$x + 0.33}] [y [expr {$ce_y + 2.73}]]
        rect m1 [expr {$x - 0.4}] [y [expr {$ce_y - 2.8}]] [expr {$x + 0.4}] [y [expr {$ce_y + 2.8}]]
        stack {via1 via2 via3} [expr {$x - 0.2}] [y [expr {$ce_y - 0.5}]] [expr {$x + 0.2}] [y [expr {$ce_y + 0.5}]]

        # stitch the vcas bar to its Metal3 strap between the CBs
        stack {via1 via2} [expr {$x - 0.1}] [y [expr {$cb_y + 1.27}]] [expr {$x + 0.1}] [y [expr {$cb_y + 1.47}]]
    }

    # draw the row's buses
    rect m1 [expr {-0.5 * $pitch - 0.5}] [y [expr {$cb_y + 1.02}]] [expr {$right + 0.5 * $pitch + 0.5}] [y [expr {$cb_y + 1.72}]]
    rect m3 -6.2 [y [lindex $vcas_bus 0]] [expr {$right + 10.65}] [y [lindex $vcas_bus 1]]
    rect m4 -6.8 [y [lindex $gnd_bus 0]] [expr {$right + 12.15}] [y [lindex $gnd_bus 1]]
    rect m2 -22 [y [lindex $vb_bus 0]] [expr {$right + 1.0}] [y [lindex $vb_bus 1]]
    rect m1 -24.5 [y [lindex $vb_rep_bus 0]] [expr {$right + 1.0}] [y [lindex $vb_rep_bus 1]]
    rect m2 -2.5 [y [lindex $return_bus 0]] [expr {$right + 12.5}] [y [lindex $return_bus 1]]

    # join the cmim top plates of each tier on TopMetal1, out to the in strap
    foreach cy $tiers {
        rect m6 -12 [y [expr {$cy - 6.8}]] [expr {$right + 1.725}] [y [expr {$cy + 6.8}]]
    }

    # narrow the strap to a 2 um bar over each slot that a replica leaves empty
    # The emitter lines of the replica and of its neighbour pass under such a slot with no cmim
    # between them and the strap, and a full-height strap there added about 0.4 fF each to in.
    for {set i 0} {$i < $count} {incr i} {
        if {[string index $map $i] eq "o"} continue
        set tier [expr {$i % 2}]
        set cx [expr {($i + ($tier ? -0.5 : 0.5)) * $pitch}]
        set cy [lindex $tiers $tier]
        set span [expr {2 * $pitch - 6.8}]
        clear m6 [expr {$cx - $span}] [y [expr {$cy - 6.8}]] [expr {$cx + $span}] [y [expr {$cy + 6.8}]]
        rect m6 [expr {$cx - $span}] [y [expr {$cy - 1.0}]] [expr {$cx + $span}] [y [expr {$cy + 1.0}]]
    }

    # join the bypass bottom plates of each tier into one Metal5 strip on gnd
    # Both strips and the return bus meet a Metal5 bar at the right end that runs into the vcas
    # bypass's bottom plate. Nothing joins them at the left end, where a gnd bar would run along
    # the in strap's TopMetal1 and add to the capacitance on in.
    foreach cy $bypass_tiers {
        rect m5 [expr {-0.5 * $pitch + 0.55}] [y [expr {$cy - 9.6}]] [expr {$right + 12.5}] [y [expr {$cy + 9.6}]]
    }
    rect m5 [expr {$right + 6.0}] [y [lindex $return_bus 0]] [expr {$right + 12.5}] [y $top]
    stack {via2 via3 via4} [expr {$right + 6.5}] [y [expr {[lindex $return_bus 0] + 0.2}]] [expr {$right + 11.0}] [y [expr {[lindex $return_bus 1] - 0.2}]]

    # place the vcas bypass, top plate fed from the strap through a TopVia1 stack
    set cx [expr {$right + 50.25}]
    put $cbypass $cx [y 48.0]
    set x1 [expr {$right + 6.65}]
    set x2 [expr {$right + 10.65}]
    stack {via3 via4} [expr {$x1 + 0.2}] [y 5.0] [expr {$x2 - 0.2}] [y 7.1]
    rect {m5 m6} $x1 [y 4.8] $x2 [y 7.3]
    rect via5 [expr {$x1 + 0.4}] [y 5.2] [expr {$x2 - 0.4}] [y 6.9]
    rect m6 $x1 [y 4.8] [expr {$right + 14.15}] [y 12.0]

    # take the gnd bus into the bypass's bottom plate
    rect m5 [expr {$right + 6.15}] [y [lindex $gnd_bus 0]] [expr {$right + 12.15}] [y [lindex $gnd_bus 1]]
    stack via4 [expr {$right + 6.35}] [y [expr {[lindex $gnd_bus 0] + 0.2}]] [expr {$right + 11.95}] [y [expr {[lindex $gnd_bus 1] - 0.2}]]
}

puts "pa_out: upper row"
row 1
puts "pa_out: lower row"
row -1

# join the rows' collectors across the channel, one Metal2 strip a column
# Output columns rise to the TopMetal2 out bus at the centre, replica columns to the Metal4 rep
# bus beside it. Nothing else runs in the channel, to keep out small.
puts "pa_out: channel"
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $pitch}]
    rect m2 [expr {$x - 0.6}] [expr {-$cb_y + 1.01}] [expr {$x + 0.6}] [expr {$cb_y - 1.01}]
    foreach sign {1 -1} {
        rect via1 [expr {$x - 0.45}] [expr {$sign * ($cb_y - 1.23)}] [expr {$x + 0.45}] [expr {$sign * ($cb_y - 1.03)}]
    }
    if {[string index $map $i] eq "o"} {
        stack {via2 via3 via4} [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3
        rect via5 [expr {$x - 0.31}] -0.31 [expr {$x + 0.31}] 0.31
        rect m6 [expr {$x - 1.0}] -1.0 [expr {$x + 1.0}] 1.0
        rect via6 [expr {$x - 0.95}] -0.95 [expr {$x + 0.95}] 0.95
    } else {
        stack {via2 via3} [expr {$x - 0.3}] 1.8 [expr {$x + 0.3}] 2.8
    }
}
set exit [expr {$right + 100}]
rect m7 -1.0 -1.0 $exit 1.0
rect m4 -1.0 1.3 $exit 3.3

# join the rows at the left end: vcas, gnd, the in plates, vb and vb_rep
rect m3 -6.2 -7.3 -5.2 7.3
rect m4 -6.8 -16.3 -4.8 16.3
rect m6 -12 -50.6 -7 50.6
rect m2 -22 -57.4 -21 57.4
rect m1 -24.5 -58.8 -23.5 58.8

# label the ports on metal
rect m6 -10 -0.5 -9 0.5
label in c m6
rect m7 [expr {$exit - 2}] -1.0 $exit 1.0
label out c m7
rect m4 [expr {$exit - 2}] 1.3 $exit 3.3
label rep c m4
rect m3 -6.2 -0.5 -5.2 0.5
label vcas c m3
rect m2 -22 -0.5 -21 0.5
label vb c m2
rect m1 -24.5 -0.5 -23.5 0.5
label vb_rep c m1
rect m4 -6.8 -10 -4.8 -9
label gnd c m4

property MASKHINTS_EXTBLOCK $hints

select top cell
puts "pa_out: box [box values]"
gds write build/gds/pa_out.gds
puts "pa_out: wrote build/gds/pa_out.gds"
quit -noprompt
