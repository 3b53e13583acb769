# known footprint, written by hand
x0 0.000
y0 0.000
width 7.610
height 5.660
area 43.0726
