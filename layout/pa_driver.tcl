# pa_driver layout

proc rect {layers x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {paint $layer}
}

proc place {gencell name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell $gencell $name {*}$args
}

proc extblock {names} {
    set hints {}
    foreach name $names {
        select cell $name
        foreach {x1 y1 x2 y2} [box values] {}
        foreach edge [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
            lappend hints [format %.3f $edge]
        }
    }
    select clear
    property MASKHINTS_EXTBLOCK $hints
}

# read the kit's npn13G2 with Nx=10 as KLayout drew it
# Magic's own npn generator gives GDS that the kit's DRC deck refuses.
gds readonly true
gds read build/gds/npn13G2_nx10.gds
load pa_driver
units microns
box values 0 0 0 0
getcell npn13G2_nx10 child 0 0 parent 0 0
identify xq

# emitter ballast below the device, bypassed by the cmim further down
place sg13g2::rppd xre -1.675 -6.36 w 20 l 0.5 bar 0 guard 0 doports 0
place sg13g2::cap_cmim xce -17.275 -61.4 w 50 l 50 wmax 75 lmax 75 doports 0

# base feed left of the base
place sg13g2::rppd xrf -10 -3.56 w 5 l 1.7 bar 0 guard 0 doports 0

# collector plate
rect m1 -0.925 1.02 17.575 6.0
rect m2 -0.925 2.0 17.575 6.0
rect via1 -0.7 2.2 17.35 5.8

# base plate and its spur to the feed resistor
rect m1 -3.9 -2.4 17.625 -1.02
rect m1 -9.98 -1.39 -3.9 -1.02

# vb pad under the feed resistor
rect m1 -9.98 -6.0 -5.02 -3.2

# emitter strap on metal2 down to the ballast's upper head
rect m2 -1.6 -5.2 18.25 0.77

# emitter stack up to TopMetal1, which runs down to the cmim's top plate
rect {m3 m4 m5} -0.925 -4.8 17.575 0.5
rect via2 -0.7 -4.6 17.35 0.3
rect via3 -0.7 -4.6 17.35 0.3
rect via4 -0.7 -4.6 17.35 0.3
rect via5 -0.5 -4.4 17.15 0.1
rect m6 -0.925 -12.0 17.575 0.5

# ground plate under the ballast's lower head, with the substrate tap
rect m1 -1.6 -10.6 18.25 -6.0
rect psc -1.2 -8.0 17.85 -7.6
rect psd -1.27 -8.07 17.92 -7.53

# ground stack down to the cmim's bottom plate
rect {m2 m3 m4 m5} -1.6 -10.6 18.25 -8.6
rect via1 -1.4 -10.4 18.05 -8.8
rect via2 -1.4 -10.4 18.05 -8.8
rect via3 -1.4 -10.4 18.05 -8.8
rect via4 -1.4 -10.4 18.05 -8.8

# cover both rppd with EXTBlock
# Magic leaves this layer out of its GDS for rppd, so a mask hint on the top cell puts it back,
# 0.18 um around each resistor's poly.
extblock {xre xrf}

# ports
rect m1 -0.5 -2.2 0.5 -1.4
label in c m1
rect m2 8 4.0 9 5.0
label out c m2
rect m1 -8 -5.5 -7 -4.5
label vb c m1
rect m1 8 -7.4 9 -6.4
label gnd c m1

select top cell
puts "pa_driver: box [box values]"
gds write build/gds/pa_driver.gds
puts "pa_driver: wrote build/gds/pa_driver.gds"
quit -noprompt
