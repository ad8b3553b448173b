* kdc_coil

.subckt kdc_coil la lb vss

* Set the series loss so that the whole pi model, oxide and substrate branches
* included, has Q = coil_q at 3.75 GHz
.param omega = {6.283185307 * 3.75e9}
.param lcoil = {1n * coil_l_scale}
.param coxide = 20f
.param rsub = 1k
.param denominator = {1 + (omega * coxide * rsub) ** 2}
.param gshunt = {0.5 * omega ** 2 * coxide ** 2 * rsub / denominator}
.param bshunt = {0.5 * omega * coxide / denominator}
.param reactance = {omega * lcoil}
.param rfirst = {reactance / coil_q - reactance ** 2 * (bshunt / coil_q + gshunt)}
.param rseries = {reactance / coil_q - (reactance ** 2 + rfirst ** 2) * (bshunt / coil_q + gshunt)}

* winding
l1 la mid {lcoil}
r1 mid lb {rseries}

* oxide and substrate, each side
c1 la sub_a {coxide}
r2 sub_a vss {rsub}
c2 lb sub_b {coxide}
r3 sub_b vss {rsub}
.ends
