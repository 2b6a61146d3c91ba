* nipox_osc, extracted by Magic
.subckt nipox_osc VSS DP DN
Cw0 DP VSS 1.6e-13
Cw1 DP XP 6.3e-14
.ends nipox_osc
