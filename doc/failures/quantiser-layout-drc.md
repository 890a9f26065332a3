# Quantiser Layout, First DRC Run

## 1 What Was Seen

The first GDS from `layout/quantiser.py` matched its schematic in LVS at once, but the kit's KLayout deck (`signoff run signoff/quantiser.toml --only drc,lvs`) found seven rules broken:

| Rule | Count | Place |
|---|---|---|
| NBL.c, nBuLay to nBuLay of another net at least 3.2 um | 6 | between the taps of neighbouring input wells |
| NBL.d, nBuLay to NWell of another net at least 2.2 um | 12 | each input well tap against the well of the row above, and the speed-up well tap against the bias well |
| pSD.b, pSD space at least 0.31 um | 2 | inverter PMOS beside the bias-row dummy |
| M1.a, M1.b, Metal1 width and notch | 54 | dummy ties stepping onto the n-well taps |
| M1.d, M2.d, Metal1 and Metal2 area | 13 | via stacks that land on no wire of their own layer |

## 2 Cause

The kit's ntap1 PCell draws nBuLay 0.24 um around its Activ. That buried layer carries its own spacing rules to every well and buried layer of another net, which are far larger than the 1.8 um well spacing that the wells were drawn to. The taps spanned the whole device width and sat at the top edge of each well, so their buried layer reached to within 2.0 um of the neighbouring wells in both directions.

The other faults were drawing slips: a filler between two PMOS pSD regions was missing, some Metal1 stubs met a tap with an overlap of 10 nm, and isolated via pads were below the minimum area.

## 3 Fix

Each input well tap was narrowed to 5.8 um, centred in its well, which leaves 3.4 um between the buried layers of neighbouring wells and 2.7 um to their wells. The gap between well rows went from 2.0 um to 2.3 um, and the bias well moved 0.5 um further from the speed-up well. The well size stayed 7.68 um x 2.97 um. The pSD gap was filled, the dummy ties were drawn as L shapes that land well inside the tap metal, and every Metal1 to Metal3 via stack got a 0.4 um Metal2 pad. The next run had no DRC error and LVS still matched.
