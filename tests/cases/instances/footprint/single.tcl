# single footprint, written by hand
x0 0.000
y0 0.000
width 2.000
height 1.500
area 3.0000
