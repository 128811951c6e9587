# Lower leg of the cascode bias divider

## Symptom

With a Vbe multiplier of m = 2.38 and a divider ratio r = 0.16, chosen so that m(1 - r) = 2 cancels both the follower's Vbe and the CB device's Vbe, the CE device's Vce was 0.27 V at slow_cold and slow_hot and 0.35 V at fast_cold. The temperature tracking was good, but the level was about 0.13 V low.

## Cause

The multiplier transistor runs at about 120 uA in one emitter, a lower current density than the follower (about 0.6 mA an emitter) and the CB units (about 0.4 mA an emitter), so its Vbe is some 40 mV lower than theirs. The multiplier also sits close to vbias (0.2 to 0.6 V below it), so its current and Vbe rise with vbias and with temperature. That current term, not r, sets most of the vbias sensitivity (about 0.25 V/V).

## Fix

The multiplier was raised to m = 2.58 and r lowered to 0.12. The excess of m(1 - r) over 2 offsets the lower current density, and the rise of the multiplier's current when hot cancels the extra negative temperature coefficient. CE Vce then stays within 0.35 to 0.45 V at the four corners and at the four crossings of vbias (2.375 and 2.625 V) with -20 and 85 C.

## Limits that remain

Because the follower must stand more than 1 mA against reverse CB base current, and keep Vce of 0.7 V or more at slow_cold, its collector rppd can drop only about 0.35 V. With vcc absent and vbias present, the follower then drives 3.7 mA (tt) to 4.6 mA (fast_cold) into the CB junctions, not the 1 mA aimed for. The block draws 3.0 to 4.4 mW from vbias, above the 1.3 mW planned for it.
