* single, extracted by Magic, written by hand
.subckt single a b vss
X0 a b vss rppd w=0.5u l=0.5u b=0
.ends single
