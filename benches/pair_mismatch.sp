* pair_mismatch: threshold difference of one input pair at equal drain current
.param pair_w=6 pair_l=0.3 bias=10u
ibias_p vdd dp {bias}
ibias_n vdd dn {bias}
vsup vdd 0 {vdd}
xp dp dp 0 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
xn dn dn 0 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
.control
set num_threads=1
op
let dvgs_mv = 1000 * (v(dp) - v(dn))
print dvgs_mv
.endc
.end
