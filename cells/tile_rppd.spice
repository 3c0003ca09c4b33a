* tile_rppd: four rppd segments in series
.subckt tile_rppd a b vss
xr1 a n1 vss rppd w=0.5u l=100u b=0
xr2 n1 n2 vss rppd w=0.5u l=100u b=0
xr3 n2 n3 vss rppd w=0.5u l=100u b=0
xr4 n3 b vss rppd w=0.5u l=100u b=0
.ends tile_rppd
