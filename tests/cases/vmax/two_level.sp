* vmax test input, hand-made: a deck with a two-level hierarchy
.include two_level_cells.spice

* drive the pin and the control
Vpin vpin 0 pwl(0 0 1u 3.3 2u 5.0 3u 3.3)
Vctl vctl 0 pwl(0 0 1u 1.0 2u 0.9 3u 1.0)
XDUT vpin 0 vctl guard_outer

* save the node voltages
.control
set num_threads=1
tran 0.1u 3u
write vmax.raw
.endc
.end
* ngspice reads nothing after .end, so this undefined cell must pass unseen.
XLATE vpin 0 vctl no_such_cell
