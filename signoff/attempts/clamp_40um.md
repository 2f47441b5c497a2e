# Second range's overload sign at the fast and cold crossing, clamp of 40 um

## Change

The input clamp's two sg13_hv PMOS diodes at 40/0.4 um each (8 fingers), wells on their sources, everything else as in the product.

## Run

The deck of tia_overload_range2 at the crossing ff_cold_bcs of `make crossings` (ff, bcs passives, 3.6 V, -40 C, every block from its schematic), run by ngspice in a scratch folder with the clamp's width edited in the deck's netlist, and the figures from `scripts/post.tcl tia_overload`.

## Figures

| clamp | least differential output during the 400 uA pulse |
|---|---|
| 40/0.4 um | -0.100 V |

Twice the width raises the least output by 57 mV at this crossing and doubles the clamp's capacitance: the pair alone at 40/0.4 um gives 152 fF a side of differential capacitance against 76 fF at 20/0.4 um (ac at 10 MHz, tt, scratch deck). Its effect on the bandwidth and noise rows was not run. The output still reverses.
