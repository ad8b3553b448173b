# The passives of one process corner against the transistors of the other, for the crossings run
# outside CI (make crossings-passives). It adds two corners to the models configuration and changes
# nothing else; CI does not run it.
# ss_bcs: slow transistors at the slow corner's supply and temperature, with the fast corner's
#         resistors, capacitors and coil (shortest RC, smallest tank).
# ff_wcs: fast transistors at the fast corner's supply and temperature, with the slow corner's
#         resistors, capacitors and coil.
include = "signoff/kudriftclock.toml"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.14
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {coil_q = 12.0, coil_l_scale = 0.98}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {coil_q = 10.0, coil_l_scale = 1.02}
