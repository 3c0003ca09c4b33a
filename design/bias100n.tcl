# TARGETS
targets {
    output_current 100e-9
    output_band    {60e-9 160e-9}
    outputs        8
    supply_budget  330e-9
    spread_budget  2.3
    line_budget    3.0
    noise_budget   0.1
    mismatch_budget 0.7
    headroom_vdd   1.08
    vout_range     {0.2 0.6}
}

# CHOICES
# Currents and the output gm/ID hold at tt, 27 C. The summing sinks and the
# bias-line diode are counted by the sizing from the band; the rest of the
# block keeps the fingers of the schematic of doc/bias100n.md.
choices {
    ratio              8
    core_current       37e-9
    ctat_current       68e-9
    output_gm_id       6.7
    sink_ptat_series   4
    sink_ctat_range    {24 32}
    line_diode_range   {8 12}
    filter_tau         15e-6
    filter_units       20
}

fixed {
    core_pmos_diode   {leaf pmos_finger series 1 parallel 2}
    core_pmos_copy    {leaf pmos_finger series 1 parallel 2}
    core_nmos_diode   {leaf nmos_finger series 1 parallel 1}
    core_cascode      {leaf nmos_finger series 1 parallel 8}
    ctat_stack        {leaf nmos_finger series 12 parallel 1}
    ctat_follower     {leaf nmos_finger series 2 parallel 1}
    ctat_pmos_diode   {leaf pmos_finger series 1 parallel 2}
    ctat_pmos_copy    {leaf pmos_finger series 1 parallel 2}
    ctat_core_copy    {leaf pmos_finger series 4 parallel 1}
    ctat_compensation {leaf cmim_unit series 1 parallel 40}
    core_ctat_copy    {leaf pmos_finger series 8 parallel 1}
    startup_sense     {leaf pmos_finger series 8 parallel 1}
    startup_sink      {leaf nmos_finger series 1 parallel 8}
    startup_hold      {leaf cmim_unit series 1 parallel 1}
    startup_pull      {leaf pmos_finger series 1 parallel 1}
    startup_push      {leaf pmos_finger series 3 parallel 1}
}
