* vmax test input, hand-made: a deck around an extracted cell
.include extracted_cells.spice
Vpin vpin 0 3.3
Rload vrail 0 330
XDUT vpin vrail gate gnd pass_stack
.end
