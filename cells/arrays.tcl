source beibias/layout/arrays.tcl

# MATCHED ARRAYS
set plan [beibias::array::read_plan $plan_path]
foreach {array builder} {
    core_mirror_array mirror
    ctat_mirror_array mirror
    core_nmos_array   core_nmos
    output_array      output_array
} {
    beibias::array::$builder $array [beibias::array::group $plan $array]
    beibias::array::write $array $array_folder
}
