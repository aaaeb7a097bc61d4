* keel_hv_tap_1 stated bench: DC current and capacitance between the rails
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0
X1 vdd vss keel_hv_tap_1
.control
tran 1p 3n
meas tran charge integ i(Vdd) from=0 to=3n
meas tran current avg i(Vdd) from=2.5n to=3n
meas tran swing find v(vdd) at=3n
let rail_ff = abs(charge) / swing * 1e15
let leak_na = abs(current) * 1e9
print rail_ff
print leak_na
.endc
.end
