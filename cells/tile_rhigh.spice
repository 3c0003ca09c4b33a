* tile_rhigh: four rhigh segments in series
.subckt tile_rhigh a b vss
xr1 a n1 vss rhigh w=0.5u l=20u b=0
xr2 n1 n2 vss rhigh w=0.5u l=20u b=0
xr3 n2 n3 vss rhigh w=0.5u l=20u b=0
xr4 n3 b vss rhigh w=0.5u l=20u b=0
.ends tile_rhigh
