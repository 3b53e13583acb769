# bad_model footprint, written by hand
x0 0.000
y0 0.000
width 4.000
height 2.500
area 10.0000
