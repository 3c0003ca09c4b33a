* tile_nmos: two branches of two nmos fingers in series, a dummy at each end
.subckt tile_nmos d g s vss
xa1 s g na vss sg13_lv_nmos w=2u l=5u ng=1
xa2 na g d vss sg13_lv_nmos w=2u l=5u ng=1
xb1 s g nb vss sg13_lv_nmos w=2u l=5u ng=1
xb2 nb g d vss sg13_lv_nmos w=2u l=5u ng=1
xdummy1 vss vss vss vss sg13_lv_nmos w=2u l=5u ng=1
xdummy2 vss vss vss vss sg13_lv_nmos w=2u l=5u ng=1
.ends tile_nmos
