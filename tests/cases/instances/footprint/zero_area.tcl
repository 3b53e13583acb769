# zero_area footprint, written by hand
x0 0.000
y0 0.000
width 0.000
height 2.500
area 0.0000
