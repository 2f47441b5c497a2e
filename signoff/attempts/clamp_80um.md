# Second range's overload sign at the fast and cold crossing, clamp of 80 um

## Change

The input clamp's two sg13_hv PMOS diodes at 80/0.4 um each (16 fingers), wells on their sources, everything else as in the product.

## Run

The deck of tia_overload_range2 at the crossing ff_cold_bcs of `make crossings` (ff, bcs passives, 3.6 V, -40 C, every block from its schematic), run by ngspice in a scratch folder with the clamp's width edited in the deck's netlist, and the figures from `scripts/post.tcl tia_overload`.

## Figures

| clamp | least differential output during the 400 uA pulse |
|---|---|
| 80/0.4 um | -0.021 V |

Four times the width raises the least output by 136 mV and still leaves it reversed. Its capacitance was not measured and scales with the width; earlier trials in the amplifier at tt gave 0.24 nA rms more noise for 60/0.5 um and 0.51 nA for 120/0.5 um, against the goal's margin of 0.30 nA (6.90 of 7.2 nA). Alone at ss and -40 C, a 120/0.5 um diode of this kind needed 0.96 V at 235 uA, so widening cannot reach this crossing at a capacitance the noise goal allows; a device of lower threshold or an active clamp would be needed.
