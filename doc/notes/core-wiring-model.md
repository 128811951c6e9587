# Wiring model of the drawn core

The extraction of a drawn block gives its devices and its wiring capacitance, and no
inductance. At 28 GHz the output stage's collector bus alone is worth several ohms of
reactance, so every conductor that carries RF current over more than about 20 um is modelled
from its drawn geometry in top/kapa_wiring.sp. scripts/wiring.py writes that netlist from the
numbers that layout/pa_out.tcl and layout/pa_driver.tcl draw. The chain (top/pa_chain.sp)
instances the models at the blocks' ports, so power28, sparams, top, cal and the model's
decks all see the same wiring.

## Method

Each conductor is a microstrip over a ground sheet at the top of Metal1, or over the substrate
for Metal1 itself. Its inductance per length is Z0·sqrt(εeff)/c, from the static impedance,
effective permittivity and strip-thickness equations of "Accurate Models for Microstrip
Computer-Aided Design" (Hammerstad and Jensen). Its resistance at 28 GHz takes the current in
one skin depth on the lower face and both edges. A conductor that feeds equal taps along its
length, as the out bus feeds its columns, is lumped into the coil that stores the same energy,
the sum of L'·length·share² over its segments. The capacitance stays in the extraction, so no
model carries a shunt capacitance.

The models must sit at the blocks' ports. signoff extracts pa_out and pa_driver itself and
admits only kit devices, resistors and capacitors in an extracted netlist, so a coil cannot be
placed on a net inside the block.

| model | conductor | drawn length | L at 28 GHz | R at 28 GHz |
|---|---|---|---|---|
| wire_out_bus | TopMetal2 out bus, 2 um, fed by 16 columns | 195.9 um | 35.9 pH | 0.49 Ω |
| wire_out_strap | TopMetal1 in strap and input cmim plates, both rows | 440.8 um | 11.2 pH | 0.20 Ω |
| wire_out_vcas | Metal3 CB base bus, 5.7 um, both rows | 412.2 um | 7.8 pH | 0.69 Ω |
| wire_drv_base | pa_driver's Metal1 base plate | 16.7 um | 1.7 pH | 0.42 Ω |

## Left out

Conductors inside pa_out (emitter lines, the Metal4 bypass straps and gnd buses, the Metal5
bypass plates and the Metal1 return strip) have no model, because they lie on nets inside the
extracted block. signoff/pending lists them. A check of the models against the GDS, made on
the drawing with a 2.5 um vcas bus, found the out bus between 38 and 46 pH when its joins and
return are counted, the vcas bus near 17 pH against 11.3 pH, and each unit's emitter line with
its straps near 15 pH. The sensitivity run at half and one and a half times every model's
inductance (doc/crossings.md) covers that range for the out bus and the vcas bus. The CB bases
are the most sensitive: with the 2.5 um bus, 1.5 times its model took the chain's K to -3.1 at
fast_cold, so the bus is now 5.7 um wide.

## EM check

`make em` (scripts/em_bus.py, outside CI) solves the drawn TopMetal2 out bus over a Metal1
sheet with Palace on a gmsh mesh, with the stack heights, thicknesses and permittivities of
the kit's process specification. The bus as drawn in build/gds/pa_out.gds is one box 197.85 um
by 2 um, with a 50 ohm lumped port from the sheet to the line at each end. The two-port is
vector-fitted with scikit-rf (3 poles, rms error 1.2e-6, passive) into em/pa_out_bus_fit.sp,
and em/pa_out_bus.json records the figures. At 28 GHz, from the series branch -1/Y21:

| line end to end | L | R | Q |
|---|---|---|---|
| EM (Palace, fitted) | 128.3 pH | 1.75 Ω | 12.9 |
| formula (scripts/wiring.py) | 108.6 pH | 1.49 Ω | 12.8 |

The EM line is 1.18 times the formula's inductance with the same Q, so wire_out_bus would be
42.5 pH instead of 35.95 pH, inside the sensitivity run's range. The ports are not
de-embedded, and the drawn return is a 3 um Metal1 strip under the bus rather than a sheet,
which would raise the inductance further. The solve took 974 s on 2 MPI ranks (83765
second-order tetrahedra, 26 to 30 GHz).
