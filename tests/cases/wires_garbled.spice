* nipox_osc, extracted by Magic
.subckt core VSS DP DN
Cw0 DP VSS 1.6e-13
Cw1 DN VSS 1.6x-13
.ends core
