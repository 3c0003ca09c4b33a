* tile_cmim: four cap_cmim units in parallel
.subckt tile_cmim top bot
xc1 top bot cap_cmim w=10u l=10u
xc2 top bot cap_cmim w=10u l=10u
xc3 top bot cap_cmim w=10u l=10u
xc4 top bot cap_cmim w=10u l=10u
.ends tile_cmim
