# Second range's overload sign at the fast and cold crossing, clamp of 20 um

## Change

The input clamp's two sg13_hv PMOS diodes at 20/0.4 um each (4 fingers), wells on their sources, everything else as in the product.

## Run

The deck of tia_overload_range2 at the crossing ff_cold_bcs of `make crossings` (ff, bcs passives, 3.6 V, -40 C, every block from its schematic), run by ngspice in a scratch folder with the clamp's width edited in the deck's netlist, and the figures from `scripts/post.tcl tia_overload`.

## Figures

| clamp | least differential output during the 400 uA pulse |
|---|---|
| 20/0.4 um | -0.157 V |

This is the clamp in the product. The cold crossings with bcs or typical passives reverse the output: -0.029 V at ss, bcs, 3.0 V, -40 C and -0.057 V at ff, typical passives, 3.6 V, -40 C in the same run. At -40 C the PMOS threshold is highest, and with bcs passives the second range's Rfb is lowest, so 2 Imax Rfb falls below the clamp's voltage.
