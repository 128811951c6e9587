# pa_out layout

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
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
# The cmims are narrow so that each fits its own column. At 8.7 um the Metal5 plates of
# neighbouring input cmims, which carry different bases, stay 0.25 um apart (Mn.e asks 0.24).
set cin [unit sg13g2::cap_cmim w 8.7 l 22.5 wmax 75 lmax 75 doports 0]
set cem [unit sg13g2::cap_cmim w 8.7 l 37.3 wmax 75 lmax 75 doports 0]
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
# The input cmim covers the unit's CB and CE. The emitter bypass stands right above it and
# covers the base feed, the bias buses, the ballast and the ballasts' gnd return bus. The input
# cmim starts 6.8 um from the channel centre, which keeps in 6 um from the out bus and still
# brings the emitter line to its bypass in 18.3 um.
set cb_y 4.58
set ce_y 13.29
set cin_y 18.05
set tie_y 17.0
set feed_y 30.8
set vb_bus {33.0 34.0}
set vb_rep_bus {34.6 35.4}
set ballast_y 38.2
set return_bus {40.8 42.3}
# The CB base bus is 5.7 um wide, up to 2 um short of the substrate taps. At 2.5 um it stored
# 11.3 pH as seen from vcas, and with 1.5 times that the chain's K fell below 1 at fast_cold.
set vcas_bus {4.8 10.5}
set gnd_bus {11.6 16.3}

# derive the cmim edges
# The in strap is the input cmims' own TopMetal1, 0.2 um inside the MIM. The emitter's TopVia1
# island sits 2.3 um past the input MIM and the bypass MIM 1.3 um past the island.
set in_strap [list [expr {$cin_y - 11.05}] [expr {$cin_y + 11.05}]]
set island [expr {$cin_y + 13.55}]
set cem_y [expr {$island + 19.95}]
set plate [list [expr {$cem_y - 19.25}] [expr {$cem_y + 19.25}]]

# set the port ends, a few um past the last column
set exit [expr {$right + 4.0}]
set vcas_join [expr {$right + 4.6}]
set gnd_join [expr {$right + 7.5}]

# draw one row, sign 1 above the channel and -1 below it
# Units are numbered in the order drawn, output units 1 to 32 and replica units 1 to 8, and each
# unit's CE collector, base and emitter carry the names that pa_out.sp gives them (e1, b1 and em1,
# er1, br1 and emr1).
set outputs 0
set replicas 0
proc row {sign} {
    global map pitch count right cin cem feed ballast cb_y ce_y cin_y tie_y island cem_y feed_y
    global vb_bus vb_rep_bus ballast_y return_bus vcas_bus gnd_bus in_strap plate
    global vcas_join gnd_join outputs replicas
    set flip [expr {$sign > 0 ? "v" : "0"}]
    proc y {value} "return \[expr {$sign * \$value}\]"

    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $pitch}]
        set kind [string index $map $i]
        if {$kind eq "o"} {set unit [incr outputs]} else {set unit r[incr replicas]}

        # place the CB under the CE, both centred on the unit
        put npn13G2_nx1 $x [y $cb_y] $flip
        put npn13G2_nx2 [expr {$x - 0.925}] [y $ce_y] $flip

        # run the CE collector down to the CB emitter on Metal2
        rect m1 [expr {$x - 1.85}] [y [expr {$ce_y - 2.5}]] [expr {$x + 1.85}] [y [expr {$ce_y - 1.02}]]
        rect via1 [expr {$x - 0.7}] [y [expr {$ce_y - 2.3}]] [expr {$x + 0.7}] [y [expr {$ce_y - 1.22}]]
        rect m2 [expr {$x - 0.925}] [y [expr {$cb_y - 0.77}]] [expr {$x + 0.925}] [y [expr {$ce_y - 1.02}]]
        rect m2 [expr {$x - 0.5}] [y [expr {$ce_y - 3.5}]] [expr {$x + 0.5}] [y [expr {$ce_y - 3.0}]]
        label e$unit c m2

        # take the CE emitter out on a Metal3 line beside the base spine, up to the ballast
        # The line passes under the gnd bus, which is on Metal4 alone for that reason.
        stack via2 [expr {$x - 1.6}] [y [expr {$ce_y - 0.45}]] [expr {$x + 1.6}] [y [expr {$ce_y + 0.45}]]
        rect m3 [expr {$x + 0.9}] [y $ce_y] [expr {$x + 1.9}] [y [expr {$ballast_y - 1.64}]]
        rect m3 [expr {$x + 0.9}] [y [expr {$ce_y + 3.0}]] [expr {$x + 1.9}] [y [expr {$ce_y + 3.5}]]
        label em$unit c m3

        # take the base up the unit's spine to the base feed
        rect m1 [expr {$x - 0.5}] [y [expr {$ce_y + 1.02}]] [expr {$x + 0.5}] [y [expr {$ce_y + 2.0}]]
        stack via1 [expr {$x - 0.2}] [y [expr {$ce_y + 1.55}]] [expr {$x + 0.2}] [y [expr {$ce_y + 1.85}]]
        set foot [expr {$feed_y - 1.13}]
        rect m2 [expr {$x - 0.5}] [y [expr {$ce_y + 1.45}]] [expr {$x + 0.5}] [y [expr {$foot + 0.2}]]
        rect m2 [expr {$x - 0.5}] [y [expr {$ce_y + 3.0}]] [expr {$x + 0.5}] [y [expr {$ce_y + 3.5}]]
        label b$unit c m2

        # place the input cmim over the CB and CE and tie its bottom plate to the spine
        # The tie starts just past the gnd bus, 2.3 um from the CE base, and is three cuts wide,
        # so its Metal3 keeps 0.29 um from the emitter line.
        if {$kind eq "o"} {
            put $cin $x [y $cin_y]
            stack {via2 via3 via4} [expr {$x - 0.51}] [y [expr {$tie_y - 0.3}]] [expr {$x + 0.51}] [y [expr {$tie_y + 1.7}]]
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

        # place the emitter bypass and lift the emitter line to its top plate
        # The TopMetal1 tab keeps 1.64 um (TM1.b) from the in strap, which sets the gap
        # between the two cmims. The island's Metal5 keeps 0.25 um from the input cmim's
        # bottom plate and from the bypass plate, which leaves room for one row of TopVia1.
        # The island stays as narrow as the tab: drawn as wide as the top plate, it cost 0.6 dB
        # of gain at slow_hot through its coupling to the base and to in.
        if {$kind eq "o"} {
            put $cem $x [y $cem_y]
            stack {via3 via4} [expr {$x + 0.68}] [y [expr {$island - 1.35}]] [expr {$x + 2.12}] [y [expr {$island + 0.35}]]
            rect via5 [expr {$x + 1.09}] [y [expr {$island - 0.31}]] [expr {$x + 1.71}] [y [expr {$island + 0.31}]]
            rect m6 [expr {$x + 0.58}] [y [expr {$island - 0.82}]] [expr {$x + 2.22}] [y [expr {[lindex $plate 0] + 1.3}]]
        }

        # join the input cmims' top plates on TopMetal1, a 2 um bar over a replica
        # A full-height strap over a replica would couple in to the replica's lines, which no
        # bottom plate screens there.
        set xa [expr {$x - 0.5 * $pitch}]
        set xb [expr {$x + 0.5 * $pitch}]
        if {$kind eq "o"} {
            rect m6 $xa [y [lindex $in_strap 0]] $xb [y [lindex $in_strap 1]]
        } else {
            rect m6 $xa [y [expr {$cin_y - 1.0}]] $xb [y [expr {$cin_y + 1.0}]]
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

        # drop a Metal4 gnd strap from the bypass plates to the gnd bus
        # It runs under the 0.25 um slot between two input cmims, so their bottom plates screen
        # it from the in strap. It also takes the ballasts' return bus.
        rect m4 [expr {$x - 0.4}] [y [expr {[lindex $gnd_bus 1] - 0.3}]] [expr {$x + 0.4}] [y [expr {[lindex $plate 1] - 0.2}]]
        stack via4 [expr {$x - 0.2}] [y [expr {[lindex $plate 0] + 0.3}]] [expr {$x + 0.2}] [y [expr {[lindex $plate 1] - 0.3}]]
        stack {via2 via3} [expr {$x - 0.2}] [y [expr {[lindex $return_bus 0] + 0.2}]] [expr {$x + 0.2}] [y [expr {[lindex $return_bus 1] - 0.2}]]
    }

    # draw the row's buses
    set xa [expr {-0.5 * $pitch}]
    set xb [expr {$right + 0.5 * $pitch}]
    rect m1 [expr {$xa - 0.5}] [y [expr {$cb_y + 1.02}]] [expr {$xb + 0.5}] [y [expr {$cb_y + 1.72}]]
    rect m3 [expr {$xa - 0.6}] [y [lindex $vcas_bus 0]] [expr {$vcas_join + 2.0}] [y [lindex $vcas_bus 1]]
    rect m4 -6.8 [y [lindex $gnd_bus 0]] [expr {$gnd_join + 2.0}] [y [lindex $gnd_bus 1]]
    rect m2 -22 [y [lindex $vb_bus 0]] [expr {$right + 1.0}] [y [lindex $vb_bus 1]]
    rect m1 -24.5 [y [lindex $vb_rep_bus 0]] [expr {$right + 1.0}] [y [lindex $vb_rep_bus 1]]
    rect m2 [expr {$xa - 0.5}] [y [lindex $return_bus 0]] [expr {$xb + 0.5}] [y [lindex $return_bus 1]]

    # join the bypass bottom plates into one Metal5 plate on gnd
    rect m5 [expr {$xa - 0.5}] [y [lindex $plate 0]] [expr {$xb + 0.5}] [y [lindex $plate 1]]

    # run the in strap out to the left join
    rect m6 -12 [y [lindex $in_strap 0]] $xa [y [lindex $in_strap 1]]
}

puts "pa_out: upper row"
row 1
puts "pa_out: lower row"
row -1

# join the rows' collectors across the channel, one Metal2 strip a column
# Output columns rise to the TopMetal2 out bus at the centre, replica columns to the Metal4 rep
# bus beside it.
puts "pa_out: channel"
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $pitch}]
    rect m2 [expr {$x - 0.6}] [expr {-$cb_y + 1.01}] [expr {$x + 0.6}] [expr {$cb_y - 1.01}]
    foreach sign {1 -1} {
        rect via1 [expr {$x - 0.51}] [expr {$sign * ($cb_y - 1.23)}] [expr {$x + 0.51}] [expr {$sign * ($cb_y - 1.03)}]
    }

    # lift output columns to the out bus through via arrays
    # Via2 stays within the Metal2 strip. Metal4 keeps 0.6 um from the rep bus: at 0.25 um the
    # riser coupled 36 fF from out to rep. The arrays span 3 um, because at 7.3 um the riser
    # added 30 fF to out and cost 0.6 dB of gain at slow_hot.
    if {[string index $map $i] eq "o"} {
        stack {via3 via4} [expr {$x - 1.5}] -0.6 [expr {$x + 1.5}] 0.6
        rect via2 [expr {$x - 0.51}] -0.6 [expr {$x + 0.51}] 0.6
        rect via5 [expr {$x - 1.5}] -0.73 [expr {$x + 1.5}] 0.73
        rect m6 [expr {$x - 2.0}] -1.1 [expr {$x + 2.0}] 1.1
        rect via6 [expr {$x - 1.95}] -1.0 [expr {$x + 1.95}] 1.0
    } else {
        stack {via2 via3} [expr {$x - 0.3}] 1.8 [expr {$x + 0.3}] 2.8
    }
}

# draw the out and rep buses to their ports just past the last column
# The out bus keeps the TopMetal2 minimum of 2 um, so its edges stay 6 um from the in strap.
rect m7 -1.0 -1.0 $exit 1.0
rect m4 -1.0 1.3 $exit 3.3

# shield the in straps from the out bus and its pads with TopMetal1 gnd strips
# Without them the out bus coupled 3.6 fF into in, which turned the stage's output resistance
# negative from 10 to 16 GHz and the chain unstable at fast_cold; with them 1.2 fF is left. The
# strips keep 1.64 um (TM1.b) from the pads and from the straps, and reach gnd at the right join.
foreach sign {1 -1} {
    rect m6 -5.3 [expr {$sign * 2.75}] [expr {$gnd_join + 2.0}] [expr {$sign * 5.35}]
    stack {via4} [expr {$gnd_join + 0.2}] [expr {$sign * 3.2}] [expr {$gnd_join + 1.8}] [expr {$sign * 4.9}]
    rect via5 [expr {$gnd_join + 0.3}] [expr {$sign * 3.3}] [expr {$gnd_join + 1.7}] [expr {$sign * 4.8}]
}

# lay a Metal1 gnd strip under the out bus, tied to the gnd joins at both ends
# It keeps 1.8 um from the CB collectors' Metal1 on either side.
rect m1 -6.8 -1.5 [expr {$gnd_join + 2.0}] 1.5
stack {via1 via2 via3} -6.6 -0.5 -5.0 0.5
stack {via1 via2 via3} [expr {$gnd_join + 0.2}] -0.5 [expr {$gnd_join + 1.8}] 0.5

# join the rows: vcas and gnd at the right end, gnd, the in straps, vb and vb_rep at the left
rect m3 $vcas_join [expr {-[lindex $vcas_bus 1]}] [expr {$vcas_join + 2.0}] [lindex $vcas_bus 1]
rect m4 $gnd_join [expr {-[lindex $gnd_bus 1]}] [expr {$gnd_join + 2.0}] [lindex $gnd_bus 1]
rect m4 -6.8 [expr {-[lindex $gnd_bus 1]}] -4.8 [lindex $gnd_bus 1]
rect m6 -12 [expr {-[lindex $in_strap 1]}] -7 [lindex $in_strap 1]
rect m2 -22 [expr {-[lindex $vb_bus 1]}] -21 [lindex $vb_bus 1]
rect m1 -24.5 [expr {-[lindex $vb_rep_bus 1]}] -23.5 [lindex $vb_rep_bus 1]

# label the ports on metal
rect m6 -10 -0.5 -9 0.5
label in c m6
rect m7 [expr {$exit - 2}] -1.0 $exit 1.0
label out c m7
rect m4 [expr {$exit - 2}] 1.3 $exit 3.3
label rep c m4
rect m3 $vcas_join -0.5 [expr {$vcas_join + 2.0}] 0.5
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
