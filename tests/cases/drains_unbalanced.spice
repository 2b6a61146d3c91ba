* nipox_osc, extracted by Magic
.subckt nipox_osc VSS DP DN G4 sp sn
Cw0 DP VSS 1.585e-13
Cw1 DN VSS 1.712e-13
Cw2 DP DN 7.4e-14
Cw3 DN G4 5.7e-15
Cw4 DP sn 7.5e-15
Cw5 DN sp 1.11e-14
.ends nipox_osc
