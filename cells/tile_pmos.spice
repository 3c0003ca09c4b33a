* tile_pmos: two branches of two pmos fingers in series, a dummy at each end
.subckt tile_pmos d g s vdd
xa1 s g na vdd sg13_lv_pmos w=1u l=10u ng=1
xa2 na g d vdd sg13_lv_pmos w=1u l=10u ng=1
xb1 s g nb vdd sg13_lv_pmos w=1u l=10u ng=1
xb2 nb g d vdd sg13_lv_pmos w=1u l=10u ng=1
xdummy1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xdummy2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=10u ng=1
.ends tile_pmos
