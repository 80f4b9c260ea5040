* n-well to substrate junction

* The kit's ddnwpsub, unchanged. A well of area w*l and perimeter 2*(w+l).
.subckt well_junction well sub w=10e-6 l=10e-6
xjunction well sub ddnwpsub w={w} l={l}
.ends well_junction
