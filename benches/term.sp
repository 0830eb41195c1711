* term: each leg of iris_term with both pads at the common mode of a driven pair

vvdd vdd 0 {vdd}
vpadp padp 0 {vdd - 0.1}
vpadn padn 0 {vdd - 0.1}
xdut padp padn vdd 0 iris_term

.control
set num_threads=1
op

* each leg carries 0.1 V from its pad to the centre tap
let r_p_ohm = 0.1 / i(vpadp)
let r_n_ohm = 0.1 / i(vpadn)
let r_ohm = (r_p_ohm + r_n_ohm) / 2
let mismatch_pct = 200 * abs(r_p_ohm - r_n_ohm) / (r_p_ohm + r_n_ohm)
print r_ohm r_p_ohm r_n_ohm mismatch_pct
.endc

.end
