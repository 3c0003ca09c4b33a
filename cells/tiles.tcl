source beibias/layout/tile.tcl

# TEST TILES
beibias::tile::mos_tile tile_pmos pmos 2 2
beibias::tile::mos_tile tile_nmos nmos 2 2
beibias::tile::resistor_string tile_rhigh rhigh_segment 4
beibias::tile::resistor_string tile_rppd rppd_segment 4
beibias::tile::cmim_array tile_cmim 2 2

foreach tile {tile_pmos tile_nmos tile_rhigh tile_rppd tile_cmim} {
    beibias::tile::write $tile build/tiles
}
