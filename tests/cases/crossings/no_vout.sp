bias100n dc bench without its output placeholder
xdut vdd 0 out1 out2 out3 out4 out5 out6 out7 out8 bias100n
vdd vdd 0 {vdd}
vout1 out1 0 0.4
.end
