"""Layout primitives on gdstk for sky130A: a grid-checked builder (builder), integer-nm rectangles
(geometry), licon/mcon/via stacks (vias), tap strips and guard rings (taps), and the generator's own
checks for rules that no DRC deck catches (checks). Rule numbers come from orsum.pdk.layers."""
