* no MOS card
.subckt bad a b vss
Xr1 a b vss rppd l=8.62u w=0.5u
.ends bad
