# bias_dac layout

set out build/gds/bias_dac.gds
file mkdir [file dirname $out]

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Make every device cell once, in a scratch cell, before the top cell exists
# The generator leaves its own cell loaded, so cells made later would land in the scratch cell.
cellname create scratch
load scratch
array set made {}
proc device {kind args} {
    global made
    set key [list $kind {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        set name made[array size made]
        magic::gencell sg13g2::$kind $name {*}$args
        set made($key) [instance list celldef $name]
    }
    return $made($key)
}

# The generator takes w per finger, where the schematic gives the total.
proc mos {kind w l nf} {
    set finger [format %g [expr {double($w) / $nf}]]
    return [device $kind w $finger l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates [expr {$nf > 1}] \
                viasrc 0 viadrn 0 viagate 0 doports 1]
}

set unit [mos sg13_lv_pmos 20 1 1]
set switch_w {1 2 4 8 16 32}
set switch_nf {1 1 2 2 4 8}
set inverter_p {1 1 1 1 2 2}
set inverter_n {0.5 0.5 0.5 0.5 1 1}
foreach w $switch_w nf $switch_nf p $inverter_p n $inverter_n {
    mos sg13_lv_pmos $w 0.13 $nf
    mos sg13_lv_pmos $p 0.13 1
    mos sg13_lv_nmos $n 0.13 1
}
set rref [device rppd w 1 l 36 bar 0]
set cbp [device cap_cmim w 20 l 20]

cellname create bias_dac
load bias_dac
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ---- Current-source array

# Map of the active units, rows 3 to 1 from the top, columns 1 to 43. R is the reference diode,
# B the base, 0 to 5 the bits and x a dummy. Each unit at (row, column) has a twin of the same
# group at (4 - row, 44 - column), and b0 holds the centre (2, 22). Every group's centroid is then
# the array's centre, so a linear gradient scales the reference, the base and every bit alike.
# The pairs are spread over the array, and the 22 dummies inside the map stand where the
# reference and the base had more units. A unit takes its gate from the m1 strap that it shares
# with an active neighbour in its row, so no active unit stands between two dummies. Dummy units
# fill rows 0 and 4 and columns 0 and 44 around the map.
set map {
    x5BxB54354xx5BRB543x5BRx5B245BRB5B15R245BBx
    543R5BxBBRx543x5BxB54045BxB5x345xRBBxB5R345
    xBB542R51B5BRB542B5xRB5x345BRB5xx45345BxB5x
}
set pitch 1.9
set rowpitch 23.0
set columns 45
set rows 5

proc group {row column} {
    global map columns rows
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} { return x }
    return [string index [lindex $map [expr {$rows - 2 - $row}]] [expr {$column - 1}]]
}

# Check the group sizes and every unit's twin
array set count {}
for {set row 1} {$row <= 3} {incr row} {
    for {set column 1} {$column <= 43} {incr column} {
        set g [group $row $column]
        incr count($g)
        if {$g ne [group [expr {4 - $row}] [expr {44 - $column}]]} {
            error "unit at row $row column $column has no twin"
        }
    }
}
foreach {g n} {R 12 B 32 5 32 4 16 3 8 2 4 1 2 0 1 x 22} {
    if {$count($g) != $n} { error "group $g has $count($g) units, not $n" }
}
puts "bias_dac: unit map checked"

# Set the m2 track of each drain net, in um from the row's centre
array set track {R {-7.5 -7.2} B {-6.8 -6.5}}
for {set bit 0} {$bit < 6} {incr bit} {
    set track($bit) [list [expr {-6.1 + 0.7 * $bit}] [expr {-5.8 + 0.7 * $bit}]]
}
set vdig_tracks {{-9.9 -7.9} {-1.9 7.5}}
set gate_track {10.045 10.365}

# Set the m3 bus of each net, right of the array
array set bus {vdig {88.0 91.0} B {91.6 92.2} R {100.0 100.6}}
for {set bit 0} {$bit < 6} {incr bit} {
    set bus($bit) [list [expr {92.8 + 1.2 * $bit}] [expr {93.4 + 1.2 * $bit}]]
}
set left_bus {-6.0 -4.0}

# Vias go in last, because metal painted over a via would take its place
set vias {}
proc via {layer x1 y1 x2 y2} { lappend ::vias [list $layer $x1 $y1 $x2 $y2] }

# Place the units and wire them to the row tracks
# The unit cell has its contact columns at -0.69 um (drain) and +0.69 um (source) and its gate
# contact from 10.045 to 10.205 um, measured from its centre.
puts "bias_dac: placing [expr {$rows * $columns}] units"
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $rowpitch}]
    set active [expr {$row > 0 && $row < $rows - 1}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        place $unit $x $y
        set g [group $row $column]
        set drain [expr {$x - 0.69}]
        set source [expr {$x + 0.69}]

        # Tie sources and dummy drains to vdig
        foreach range $vdig_tracks {
            lassign $range lo hi
            via via1 [expr {$source - 0.1}] [expr {$y + $lo + 0.05}] [expr {$source + 0.1}] [expr {$y + $hi - 0.05}]
            if {$g eq "x"} {
                via via1 [expr {$drain - 0.1}] [expr {$y + $lo + 0.05}] [expr {$drain + 0.1}] [expr {$y + $hi - 0.05}]
            }
        }

        # Tie the dummy gate to its source and drain
        if {$g eq "x"} {
            rect metal1 [expr {$x - 0.82}] [expr {$y + 9.835}] [expr {$x + 0.82}] [expr {$y + 10.205}]
            continue
        }

        # Connect the drain to its group's track
        lassign $track($g) lo hi
        via via1 [expr {$drain - 0.1}] [expr {$y + $lo + 0.05}] [expr {$drain + 0.1}] [expr {$y + $hi - 0.05}]

        # Join the gate to the next active unit and to the vbp gate track
        if {[group $row [expr {$column + 1}]] ne "x"} {
            lassign $gate_track lo hi
            rect metal1 [expr {$x - 0.48}] [expr {$y + $lo}] [expr {$x + $pitch + 0.48}] [expr {$y + $hi}]
            set middle [expr {$x + $pitch / 2}]
            via via1 [expr {$middle - 0.13}] [expr {$y + $lo + 0.06}] [expr {$middle + 0.13}] [expr {$y + $hi - 0.06}]
        }
    }

    # Run the row tracks out to their buses
    foreach range $vdig_tracks {
        lassign $range lo hi
        rect metal2 [lindex $left_bus 0] [expr {$y + $lo}] [lindex $bus(vdig) 1] [expr {$y + $hi}]
        foreach edges [list $left_bus $bus(vdig)] {
            lassign $edges x1 x2
            via via2 [expr {$x1 + 0.05}] [expr {$y + $lo + 0.05}] [expr {$x2 - 0.05}] [expr {$y + $hi - 0.05}]
        }
    }
    if {!$active} continue
    foreach g {R B 0 1 2 3 4 5} {
        lassign $track($g) lo hi
        lassign $bus($g) x1 x2
        rect metal2 0.9 [expr {$y + $lo}] $x2 [expr {$y + $hi}]
        via via2 [expr {$x1 + 0.05}] [expr {$y + $lo + 0.05}] [expr {$x2 - 0.05}] [expr {$y + $hi - 0.05}]
    }
    lassign $gate_track lo hi
    lassign $bus(R) x1 x2
    rect metal2 1.0 [expr {$y + $lo}] $x2 [expr {$y + $hi}]
    via via2 [expr {$x1 + 0.05}] [expr {$y + $lo + 0.06}] [expr {$x2 - 0.05}] [expr {$y + $hi - 0.06}]
}

# Tie the well in a ring and between every two rows
# The strips between rows keep every unit within 12 um of a tie (LU.a allows 20 um).
set tie_left -2.5
set tie_right [expr {($columns - 1) * $pitch + 2.5}]
set array_bottom [expr {-$rowpitch / 2}]
set array_top [expr {($rows - 0.5) * $rowpitch}]
proc tie {diff contact x1 y1 x2 y2} {
    rect $diff [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect metal1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect $contact [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {($row - 0.5) * $rowpitch}]
    tie nsd nsc $tie_left $y $tie_right $y
}
foreach x [list $tie_left $tie_right] {
    tie nsd nsc $x $array_bottom $x $array_top
    for {set row 0} {$row < $rows} {incr row} {
        foreach range $vdig_tracks {
            lassign $range lo hi
            set y [expr {$row * $rowpitch}]
            via via1 [expr {$x - 0.1}] [expr {$y + $lo + 0.05}] [expr {$x + 0.1}] [expr {$y + $hi - 0.05}]
        }
    }
}
rect nwell [expr {$tie_left - 1.0}] [expr {$array_bottom - 1.0}] [expr {$tie_right + 1.0}] [expr {$array_top + 1.0}]

# ---- Channel under the array, one m2 line a net from its bus to the bit slices

array set line {5 {-13.6 -13.2} 4 {-14.5 -14.1} 3 {-15.4 -15.0} 2 {-16.3 -15.9}
                1 {-17.2 -16.8} 0 {-18.1 -17.7} B {-19.0 -18.6} vdig {-20.9 -19.4}}

# ---- Bit slices: output switch, dump switch, bit inverter

# Align every device's gate top on one line, so the gate contacts share a row
set top -23.0
set rail {-29.1 -28.1}
set tap_y -28.6
set strip_y -20.15

# Find the contact columns of a device, and its contact span
proc mos_columns {x nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} { lappend list [expr {$x + ($i - $nf / 2.0) * 0.51}] }
    return $list
}
proc place_mos {kind w nf x} {
    global top
    set finger [expr {double($w) / $nf}]
    place [mos $kind $w 0.13 $nf] $x [expr {$top - $finger / 2 + 0.095}]
    return [list [mos_columns $x $nf] [expr {$top - $finger + 0.07}] [expr {$top - 0.07}]]
}

# Strap the even columns at the top and the odd ones at the bottom
proc upper_strap {hi} { return [list [expr {$hi - 0.31}] [expr {$hi - 0.09}]] }
proc lower_strap {lo} { return [list [expr {$lo + 0.09}] [expr {$lo + 0.31}]] }
proc column_vias {columns parity range} {
    lassign $range lo hi
    set i 0
    foreach x $columns {
        if {$i % 2 == $parity} { via via1 [expr {$x - 0.1}] [expr {$lo + 0.01}] [expr {$x + 0.1}] [expr {$hi - 0.01}] }
        incr i
    }
}

set slice_x 0.0
set first_slice $slice_x
set gate_lo [expr {$top + 0.14}]
set gate_hi [expr {$top + 0.40}]
set bn_lo [expr {$top + 0.64}]
set bn_hi [expr {$top + 0.86}]

for {set bit 0} {$bit < 6} {incr bit} {
    puts "bias_dac: bit $bit slice at x = [format %.3f $slice_x]"
    set w [lindex $switch_w $bit]
    set nf [lindex $switch_nf $bit]
    set half [expr {$nf * 0.255 + 0.15}]
    set x_out [expr {$slice_x + $half}]
    set x_dump [expr {$x_out + 2 * $half + 1.4}]
    set x_inverter_p [expr {$x_dump + $half + 1.2 + 0.405}]
    set x_inverter_n [expr {$x_inverter_p + 2.2}]

    lassign [place_mos sg13_lv_pmos $w $nf $x_out] out_cols lo hi
    lassign [place_mos sg13_lv_pmos $w $nf $x_dump] dump_cols lo hi
    lassign [place_mos sg13_lv_pmos [lindex $inverter_p $bit] 1 $x_inverter_p] p_cols p_lo p_hi
    lassign [place_mos sg13_lv_nmos [lindex $inverter_n $bit] 1 $x_inverter_n] n_cols n_lo n_hi
    set a [upper_strap $hi]
    set b [lower_strap $lo]

    # Take d from both switches' odd columns up to the channel
    column_vias $out_cols 1 $b
    column_vias $dump_cols 1 $b
    set odd_first [lindex $out_cols 1]
    set odd_last [lindex $dump_cols end-[expr {$nf % 2 == 0}]]
    rect metal2 [expr {$odd_first - 0.15}] [lindex $b 0] [expr {$odd_last + 0.15}] [lindex $b 1]
    set gap [expr {($x_out + $x_dump) / 2}]
    via via2 [expr {$gap - 0.1}] [expr {[lindex $b 0] + 0.01}] [expr {$gap + 0.1}] [expr {[lindex $b 1] - 0.01}]
    lassign $line($bit) line_lo line_hi
    rect metal3 [expr {$gap - 0.15}] [expr {[lindex $b 0] - 0.04}] [expr {$gap + 0.15}] $line_hi
    via via2 [expr {$gap - 0.1}] [expr {$line_lo + 0.05}] [expr {$gap + 0.1}] [expr {$line_hi - 0.05}]
    set line_start($bit) [expr {$gap - 0.15}]

    # Take idac from the output switch's even columns up to the channel
    column_vias $out_cols 0 $a
    set even_first [lindex $out_cols 0]
    set even_last [lindex $out_cols end-[expr {$nf % 2}]]
    rect metal2 [expr {$even_first - 0.75}] [lindex $a 0] [expr {$even_last + 0.15}] [lindex $a 1]
    set stub [expr {$even_first - 0.6}]
    via via2 [expr {$stub - 0.1}] [expr {[lindex $a 0] + 0.01}] [expr {$stub + 0.1}] [expr {[lindex $a 1] - 0.01}]
    lassign $line(B) line_lo line_hi
    rect metal3 [expr {$stub - 0.15}] [expr {[lindex $a 0] - 0.04}] [expr {$stub + 0.15}] $line_hi
    via via2 [expr {$stub - 0.1}] [expr {$line_lo + 0.05}] [expr {$stub + 0.1}] [expr {$line_hi - 0.05}]
    if {$bit == 0} { set idac_start [expr {$stub - 0.15}] }

    # Take the dump switch's even columns down to the gnd rail
    column_vias $dump_cols 0 $a
    set even_first [lindex $dump_cols 0]
    set even_last [lindex $dump_cols end-[expr {$nf % 2}]]
    set stub [lindex $dump_cols 1]
    rect metal2 [expr {$even_first - 0.15}] [lindex $a 0] [expr {max($even_last, $stub) + 0.15}] [lindex $a 1]
    via via2 [expr {$stub - 0.1}] [expr {[lindex $a 0] + 0.01}] [expr {$stub + 0.1}] [expr {[lindex $a 1] - 0.01}]
    lassign $rail rail_lo rail_hi
    rect metal3 [expr {$stub - 0.15}] $rail_lo [expr {$stub + 0.15}] [expr {[lindex $a 1] + 0.04}]
    via via2 [expr {$stub - 0.1}] [expr {$rail_lo + 0.1}] [expr {$stub + 0.1}] [expr {$rail_hi - 0.1}]

    # Join the output switch gate to the inverter drains
    set x [lindex $p_cols 0]
    rect metal1 [expr {$x_out - 0.13}] $gate_lo [expr {$x_out + 0.13}] [expr {$bn_hi + 0.09}]
    via via1 [expr {$x_out - 0.1}] [expr {$bn_lo + 0.01}] [expr {$x_out + 0.1}] [expr {$bn_hi - 0.01}]
    rect metal2 [expr {$x_out - 0.15}] $bn_lo [expr {$x + 0.15}] $bn_hi
    set p_upper [upper_strap $p_hi]
    rect metal2 [expr {$x - 0.15}] [lindex $p_upper 0] [expr {$x + 0.15}] $bn_hi
    rect metal2 [expr {$x - 0.15}] [lindex $p_upper 0] [expr {[lindex $n_cols 0] + 0.15}] [lindex $p_upper 1]
    column_vias $p_cols 0 $p_upper
    column_vias $n_cols 0 $p_upper

    # Join the dump switch and inverter gates on one m1 line
    set gate_first [expr {$nf == 1 ? $x_dump : [lindex $dump_cols 0]}]
    rect metal1 [expr {$gate_first - 0.13}] $gate_lo [expr {$x_inverter_n + 0.13}] $gate_hi
    pin b$bit metal1 $x_inverter_n [expr {$gate_lo + 0.1}]

    # Take the inverter's PMOS source up to the vdig line
    set x [lindex $p_cols 1]
    set p_lower [lower_strap $p_lo]
    column_vias $p_cols 1 $p_lower
    rect metal2 [expr {$x - 0.15}] [lindex $p_lower 0] [expr {$x + 0.75}] [lindex $p_lower 1]
    set stub [expr {$x + 0.55}]
    via via2 [expr {$stub - 0.1}] [expr {[lindex $p_lower 0] + 0.01}] [expr {$stub + 0.1}] [expr {[lindex $p_lower 1] - 0.01}]
    lassign $line(vdig) line_lo line_hi
    rect metal3 [expr {$stub - 0.15}] [expr {[lindex $p_lower 0] - 0.04}] [expr {$stub + 0.15}] $line_hi
    via via2 [expr {$stub - 0.1}] [expr {$line_lo + 0.1}] [expr {$stub + 0.1}] [expr {$line_hi - 0.1}]

    # Take the inverter's NMOS source down to the tap strip
    set x [lindex $n_cols 1]
    rect metal1 [expr {$x - 0.13}] [expr {$tap_y}] [expr {$x + 0.13}] [expr {$n_lo + 0.01}]

    # Draw the slice's well, tied under the vdig line
    set well_right [expr {$x_inverter_p + 1.1}]
    rect nwell [expr {$slice_x - 0.6}] -27.6 $well_right -19.3
    tie nsd nsc [expr {$slice_x + 0.1}] $strip_y [expr {$x_inverter_p + 0.4}] $strip_y
    via via1 [expr {$slice_x + 0.1}] [expr {$strip_y - 0.2}] [expr {$x_inverter_p + 0.4}] [expr {$strip_y + 0.2}]

    set slice_x [expr {$x_inverter_n + 2.2}]
}

# Run the channel lines from the slices to the buses
foreach bit {0 1 2 3 4 5} {
    lassign $line($bit) lo hi
    lassign $bus($bit) x1 x2
    rect metal2 $line_start($bit) $lo $x2 $hi
    rect metal3 $x1 $lo $x2 [expr {$rowpitch + [lindex $track($bit) 1]}]
    via via2 [expr {$x1 + 0.05}] [expr {$lo + 0.05}] [expr {$x2 - 0.05}] [expr {$hi - 0.05}]
}
lassign $line(B) lo hi
lassign $bus(B) x1 x2
rect metal2 $idac_start $lo $x2 $hi
rect metal3 $x1 $lo $x2 [expr {$rowpitch + [lindex $track(B) 1]}]
via via2 [expr {$x1 + 0.05}] [expr {$lo + 0.05}] [expr {$x2 - 0.05}] [expr {$hi - 0.05}]
lassign $line(vdig) lo hi
lassign $bus(vdig) x1 x2
rect metal2 [expr {$first_slice - 0.6}] $lo $x2 $hi
via via2 [expr {$x1 + 0.05}] [expr {$lo + 0.1}] [expr {$x2 - 0.05}] [expr {$hi - 0.1}]

# Run the buses up through the rows
foreach g {0 1 2 3 4 5 B} {
    lassign $bus($g) x1 x2
    rect metal3 $x1 [expr {$rowpitch + [lindex $track($g) 0]}] $x2 [expr {3 * $rowpitch + [lindex $track($g) 1]}]
}
set vdig_top [expr {($rows - 1) * $rowpitch + [lindex $vdig_tracks 1 1]}]
lassign $bus(vdig) x1 x2
rect metal3 $x1 [lindex $line(vdig) 0] $x2 $vdig_top
lassign $left_bus x1 x2
rect metal3 $x1 [lindex $vdig_tracks 0 0] $x2 $vdig_top

# ---- Reference resistor and gate-line capacitor

# Place the rppd beside the buses, its guard ring merged into the tap strip
set x_res 103.0
set y_res -9.86
place $rref $x_res $y_res
lassign $rail rail_lo rail_hi
rect psd [expr {$first_slice - 1.0}] [expr {$tap_y - 0.4}] [expr {$x_res - 0.95}] [expr {$tap_y + 0.4}]
rect metal1 [expr {$first_slice - 1.0}] [expr {$tap_y - 0.25}] [expr {$x_res - 0.98}] [expr {$tap_y + 0.25}]
rect psc [expr {$first_slice - 0.9}] [expr {$tap_y - 0.15}] [expr {$x_res - 1.5}] [expr {$tap_y + 0.15}]
via via1 [expr {$first_slice - 0.9}] [expr {$tap_y - 0.2}] [expr {$x_res - 1.5}] [expr {$tap_y + 0.2}]
rect metal2 [expr {$first_slice - 1.0}] $rail_lo [expr {$x_res + 0.5}] $rail_hi
pin gnd metal2 [expr {$first_slice}] $tap_y

# Connect the top end to vbp
set r1_lo [expr {$y_res + 18.055}]
set r1_hi [expr {$y_res + 18.425}]
lassign $bus(R) x1 x2
rect metal2 [expr {$x1 - 0.05}] $r1_lo [expr {$x_res + 0.43}] $r1_hi
via via2 [expr {$x1 + 0.05}] [expr {$r1_lo + 0.05}] [expr {$x2 - 0.05}] [expr {$r1_hi - 0.05}]
rect metal3 $x1 $r1_lo $x2 [expr {3 * $rowpitch + [lindex $gate_track 1]}]

# Place the cmim above the resistor, bottom plate to vbp and top plate to vdig
set x_cap 112.5
set y_cap 24.0
place $cbp $x_cap $y_cap
rect metal5 [expr {$x1 - 0.05}] [expr {$y_cap - 1.0}] [expr {$x_cap - 10.0}] [expr {$y_cap + 1.0}]
rect metal4 [expr {$x1 - 0.05}] [expr {$y_cap - 1.0}] [expr {$x2 + 0.05}] [expr {$y_cap + 1.0}]
via via3 [expr {$x1 + 0.05}] [expr {$y_cap - 0.9}] [expr {$x2 - 0.05}] [expr {$y_cap - 0.4}]
via via4 [expr {$x1 + 0.05}] [expr {$y_cap + 0.4}] [expr {$x2 - 0.05}] [expr {$y_cap + 0.9}]
lassign $bus(vdig) x1 x2
set y1 [expr {$y_cap + 5.0}]
set y2 [expr {$y_cap + 8.0}]
rect metal6 $x1 $y1 $x_cap $y2
rect metal5 $x1 $y1 $x2 $y2
rect metal4 $x1 $y1 $x2 $y2
via via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
via via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
via via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]

# Paint the vias
foreach one $vias { rect {*}$one }

# ---- Ports

lassign $bus(vdig) x1 x2
pin vdig metal3 [expr {($x1 + $x2) / 2}] [expr {$vdig_top - 1.0}]
lassign $bus(B) x1 x2
pin idac metal3 [expr {($x1 + $x2) / 2}] [expr {2 * $rowpitch}]

# ---- Write

cellname delete scratch
load bias_dac
select top cell
puts "bias_dac: bounding box [box values]"
drc check
drc catchup
puts "bias_dac: magic drc [drc list count total]"
gds write $out
puts "bias_dac: wrote $out"
quit -noprompt
