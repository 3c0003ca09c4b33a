output stage line change at two output voltages
* 150 nA at ss and 125 C is the top of the output band
.lib cornerMOSlv.lib mos_ss
.param supply=1.2 vout=0.4
vdd vdd 0 {supply}
ibias gate 0 150n
xd1 gate gate d1 vdd sg13_lv_pmos w=1u l=10u ng=1
xd2 d1 gate d2 vdd sg13_lv_pmos w=1u l=10u ng=1
xd3 d2 gate d3 vdd sg13_lv_pmos w=1u l=10u ng=1
xd4 d3 gate vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xo1 out gate o1 vdd sg13_lv_pmos w=1u l=10u ng=1
xo2 o1 gate o2 vdd sg13_lv_pmos w=1u l=10u ng=1
xo3 o2 gate o3 vdd sg13_lv_pmos w=1u l=10u ng=1
xo4 o3 gate vdd vdd sg13_lv_pmos w=1u l=10u ng=1
vload out 0 {vout}
.control
set num_threads=1
foreach level 4 6
  alterparam vout=0.$level
  foreach rail 108 120 132
    alterparam supply=$rail/100
    reset
    * ngspice-45 drops a temperature set before the reset
    option temp=125
    op
    let iout=i(vload)*1e9
    let vsg=v(vdd)-v(gate)
    set iout_$rail=$&iout
    echo "iout_na_vout0$level$rail = $&iout"
  end
  let change=100 * ( $iout_132 - $iout_108 ) / $iout_120
  echo "change_pct_vout0$level = $&change"
  echo "vsg_vout0$level = $&vsg"
end
.endc
.end
