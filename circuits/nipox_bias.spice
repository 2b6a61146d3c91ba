* nipox bias, cascode divider and level shifters

.subckt nipox_bias VDDC VDDB VSS IREF REF_ON CORE_ON C0 C1 C2 C3 C4 REFEN VGB VCAS G0 G1 G2 G3 G4 IPK

* reference enable shifter
xmirefn ref_b REF_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmirefp ref_b REF_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmlrefn1 ref_xb REF_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmlrefn2 ref_x ref_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlrefp1 ref_xb ref_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlrefp2 ref_x ref_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmrefon_p REFEN ref_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the reference enable inverter
xmrefon_n REFEN ref_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ static load only
xmrefoff_p ref_off ref_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the power-down clamps
xmrefoff_n ref_off ref_x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ static load only

* cascode enable
xmicore1n core_b CORE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ falling core_b starts the turn-on
xmicore1p core_b CORE_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ rising core_b starts the turn-off
xmicore2n core_buf core_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ turns the switch off
xmicore2p core_buf core_b core_vdd VDDC sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=12 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ rising edge sets the turn-on delay
xmheader core_vdd ref_b VDDC VDDC sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 m=6 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ hvt header, cuts the buffer leakage in power-down
xcreserve0 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF a unit, supplies the buffer edge
xcreserve1 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ reservoir unit
xcreserve2 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ reservoir unit
xcreserve3 core_vdd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ reservoir unit
xmicore3n core_off core_buf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ releases the vcas pull-down
xmicore3p core_off core_buf VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ turns the vcas pull-down on
xmgateup sw_gate core_buf VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ gate swings only to vddc. vsg of 0.5 to 0.8 V keeps it nearly off while the core runs, under 0.1 mA at ff
xmgatecas sw_gate VDDB gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=60 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ gate on vddb, holds the thin drain under 1.8 V
xmgatedown gate_mid core_buf VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ thin nmos on vddc logic, so the turn-on waits for no latch

* bank gate shifters
xmic0n c0_b C0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmic0p c0_b C0 VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmlc0n1 c0_xb C0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmlc0n2 c0_x c0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlc0p1 c0_xb c0_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlc0p2 c0_x c0_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmg0p G0 c0_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg0n G0 c0_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ 0.1 pF bank gate

xmic1n c1_b C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmic1p c1_b C1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmlc1n1 c1_xb C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmlc1n2 c1_x c1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlc1p1 c1_xb c1_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlc1p2 c1_x c1_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmg1p G1 c1_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg1n G1 c1_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ 0.1 pF bank gate

xmic2n c2_b C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmic2p c2_b C2 VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmlc2n1 c2_xb C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmlc2n2 c2_x c2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlc2p1 c2_xb c2_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlc2p2 c2_x c2_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmg2p G2 c2_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg2n G2 c2_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ 0.1 pF bank gate

xmic3n c3_b C3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmic3p c3_b C3 VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmlc3n1 c3_xb C3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmlc3n2 c3_x c3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlc3p1 c3_xb c3_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlc3p2 c3_x c3_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmg3p G3 c3_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg3n G3 c3_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ 0.1 pF bank gate

xmic4n c4_b C4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ thin inverter on vddc
xmic4p c4_b C4 VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for equal edges
xmlc4n1 c4_xb C4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ vddc gate at 1.14 V still overpowers the latch pmos
xmlc4n2 c4_x c4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matches the other side
xmlc4p1 c4_xb c4_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak latch pmos, static only
xmlc4p2 c4_x c4_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches the other side
xmg4p G4 c4_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg4n G4 c4_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ 0.1 pF bank gate

* cascode divider
xmsw vtop sw_gate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=60 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ about 12 ohm at tt, a third of the top leg
xrtop vtop VCAS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=5 $ about 20 ohm, so the switch moves the ratio little over corners
xrbot0 VCAS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=45.6 $ about 2.6 kohm, four in parallel set 0.95 vddb at 4.8 mW
xrbot1 VCAS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=45.6 $ bottom leg unit
xrbot2 VCAS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=45.6 $ bottom leg unit
xrbot3 VCAS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=45.6 $ bottom leg unit
xmvcascas VCAS VDDB vcas_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ gate on vddb, holds the thin drain under 1.8 V
xmvcasoff vcas_mid core_off VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=6 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 $ discharges the decap in a few ns
xcvcas0 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ four give 8.3 pF against 0.2 to 0.5 pF of m2 cgd
xcvcas1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit
xcvcas3 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ decap unit

* reference sink and mirrors
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ four units at 5 uA each
xmfeed pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ five units give 25 uA
xmipk IPK IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ two units give the 10 uA bleed
xmirefoff IREF ref_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds every mirror gate off in power-down

* gate bias replica
xmpd pgate pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ two units take the 25 uA feed
xmpv VGB pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 32 units give 400 uA, so vgb is about 250 ohm
xmpgoff pgate REFEN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ turns the feed off in power-down
xmreplica VGB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 50 ua a unit sets vgb at 0.84 v at tt for the core
xmvgboff VGB ref_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ empties the 16 pF on vgb within 20 ns of power-down
xcvgb VGB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3 pF against gate kickback
xcvgbmos VSS VGB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ about 13 pF of gate oxide, takes the charge that the switch gates draw as the swing grows
.ends nipox_bias
