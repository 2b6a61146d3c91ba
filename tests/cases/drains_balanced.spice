* nipox_osc, extracted by Magic
.subckt nipox_osc VSS DP DN G4 sp sn
X0 sp G4 DP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.5
Cw0 DP VSS 1.6e-13
Cw1 DN VSS 159.5f
Cw2 DP DN 7.4e-14
Cw3 DP sp 1.9e-13
Cw4 DN sn 0.1902p
Cw5 DP sn 7.5e-15
Cw6 DN
+ sp 7.4e-15
Cw7 G4 VSS 2.1e-15
.ends nipox_osc
