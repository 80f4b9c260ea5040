* vmax test input, hand-made: a deck with an instance of an undefined subcircuit
.include two_level_cells.spice
XDUT vpin 0 vctl guard_outer
XAMP vpin vout 0 amplifier
.end
