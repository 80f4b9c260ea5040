* vmax test input, hand-made: a deck whose included file is absent
.include no_such_cells.spice
XDUT vpin 0 vctl guard_outer
.end
