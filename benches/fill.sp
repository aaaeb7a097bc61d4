* keel_hv_fill_1 and keel_hv_fill_2 stated bench: DC current and capacitance between the rails of each filler
Vdd1 vdd1 0 pwl(0 0 1n {vdd})
Vdd2 vdd2 0 pwl(0 0 1n {vdd})
Vss vss 0 0
X1 vdd1 vss keel_hv_fill_1
X2 vdd2 vss keel_hv_fill_2
.control
tran 1p 3n
meas tran charge_1 integ i(Vdd1) from=0 to=3n
meas tran charge_2 integ i(Vdd2) from=0 to=3n
meas tran current_1 avg i(Vdd1) from=2.5n to=3n
meas tran current_2 avg i(Vdd2) from=2.5n to=3n
meas tran swing find v(vdd1) at=3n
let fill_1_rail_ff = abs(charge_1) / swing * 1e15
let fill_2_rail_ff = abs(charge_2) / swing * 1e15
let fill_1_leak_na = abs(current_1) * 1e9
let fill_2_leak_na = abs(current_2) * 1e9
print fill_1_rail_ff
print fill_2_rail_ff
print fill_1_leak_na
print fill_2_leak_na
.endc
.end
