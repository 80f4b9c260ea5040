* vmax test input, hand-made: a deck with no sg13_hv device
.subckt divider top tap bottom
XR1 top tap bottom rppd w=0.5e-6 l=10e-6
XR2 tap bottom bottom rppd w=0.5e-6 l=5e-6
.ends
Vpin vpin 0 3.3
XDIV vpin tap 0 divider
C1 tap 0 1p
.end
