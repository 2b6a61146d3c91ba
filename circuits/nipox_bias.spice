* nipox bias, cascode divider and level shifters

.subckt nipox_bias VDDC VDDB VSS IREF REF_ON CORE_ON C0 C1 C2 C3 C4 REFEN VGB VCAS G0 G1 G2 G3 G4 IPK

* reference enable shifter
xmirefn ref_b REF_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmirefp ref_b REF_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlrefn1 ref_xb REF_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ w overpowers the latch at vddc 1.14 V
xmlrefn2 ref_x ref_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches the other side
xmlrefp1 ref_xb ref_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak latch pmos, static only
xmlrefp2 ref_x ref_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches the other side
xmrefon_p REFEN ref_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the reference enable inverter
xmrefon_n REFEN ref_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static load only
xmrefoff_p ref_off ref_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the power-down clamps
xmrefoff_n ref_off ref_x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static load only

* cascode enable shifter
xmicoren core_b CORE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmicorep core_b CORE_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlcoren1 core_xb CORE_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ strong pull-down for a fast rising edge
xmlcoren2 core_x core_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matches the other side
xmlcorep1 core_xb core_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ weak latch pmos keeps the race short
xmlcorep2 core_x core_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches the other side
xmcoreon_p core_on_hv core_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ first taper stage, rising output sets the delay
xmcoreon_n core_on_hv core_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ first taper stage
xmcoreoff_p0 core_off_hv core_on_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ one of three, holds the switch off
xmcoreoff_n0 core_off_hv core_on_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ one of three, about 0.3 pF switch gate in 100 ps
xmcoreoff_p1 core_off_hv core_on_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ taper unit
xmcoreoff_n1 core_off_hv core_on_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ taper unit
xmcoreoff_p2 core_off_hv core_on_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ taper unit
xmcoreoff_n2 core_off_hv core_on_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ taper unit

* bank gate shifters
xmic0n c0_b C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmic0p c0_b C0 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlc0n1 c0_xb C0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ w overpowers the latch at vddc 1.14 V
xmlc0n2 c0_x c0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches the other side
xmlc0p1 c0_xb c0_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak latch pmos, static only
xmlc0p2 c0_x c0_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches the other side
xmg0p G0 c0_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg0n G0 c0_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.1 pF bank gate

xmic1n c1_b C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmic1p c1_b C1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlc1n1 c1_xb C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ w overpowers the latch at vddc 1.14 V
xmlc1n2 c1_x c1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches the other side
xmlc1p1 c1_xb c1_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak latch pmos, static only
xmlc1p2 c1_x c1_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches the other side
xmg1p G1 c1_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg1n G1 c1_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.1 pF bank gate

xmic2n c2_b C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmic2p c2_b C2 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlc2n1 c2_xb C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ w overpowers the latch at vddc 1.14 V
xmlc2n2 c2_x c2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches the other side
xmlc2p1 c2_xb c2_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak latch pmos, static only
xmlc2p2 c2_x c2_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches the other side
xmg2p G2 c2_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg2n G2 c2_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.1 pF bank gate

xmic3n c3_b C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmic3p c3_b C3 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlc3n1 c3_xb C3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ w overpowers the latch at vddc 1.14 V
xmlc3n2 c3_x c3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches the other side
xmlc3p1 c3_xb c3_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak latch pmos, static only
xmlc3p2 c3_x c3_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches the other side
xmg3p G3 c3_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg3n G3 c3_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.1 pF bank gate

xmic4n c4_b C4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ thin inverter on vddc, drives one thick gate
xmic4p c4_b C4 VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice the nmos for equal edges
xmlc4n1 c4_xb C4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ w overpowers the latch at vddc 1.14 V
xmlc4n2 c4_x c4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches the other side
xmlc4p1 c4_xb c4_x VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak latch pmos, static only
xmlc4p2 c4_x c4_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches the other side
xmg4p G4 c4_xb VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.1 pF bank gate, settles in standby
xmg4n G4 c4_xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.1 pF bank gate

* cascode divider
xmsw0 vtop core_off_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1 $ six give about 90 ohm on, counted in the top leg
xmsw1 vtop core_off_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1 $ switch unit
xmsw2 vtop core_off_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1 $ switch unit
xmsw3 vtop core_off_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1 $ switch unit
xmsw4 vtop core_off_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1 $ switch unit
xmsw5 vtop core_off_hv VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1 $ switch unit
xrtop vtop VCAS VSS sky130_fd_pr__res_high_po w=4 l=1 $ with the switch sets 0.8 x vddb
xrbot VCAS VSS VSS sky130_fd_pr__res_high_po w=2 l=5.3 $ about 1 kohm, 1.4 mA while on
xmvcasoff VCAS core_off_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ discharges the decap within a few ns
xcvcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf holds vcas against the drain swing

* reference sink and mirrors
xmref0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ four units at 5 uA each
xmref1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ sink unit
xmref2 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ sink unit
xmref3 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ sink unit
xmfeed0 pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ five units give 25 uA
xmfeed1 pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ feed unit
xmfeed2 pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ feed unit
xmfeed3 pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ feed unit
xmfeed4 pgate IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ feed unit
xmipk0 IPK IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ two units give the 10 uA bleed
xmipk1 IPK IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ bleed unit
xmirefoff IREF ref_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds every mirror gate off in power-down

* gate bias replica
xmpd0 pgate pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ two units at 12.5 uA each
xmpd1 pgate pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ diode unit
xmpv0 VGB pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ four units give 50 uA
xmpv1 VGB pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ replica feed unit
xmpv2 VGB pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ replica feed unit
xmpv3 VGB pgate VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ replica feed unit
xmpgoff pgate REFEN VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ turns the feed off in power-down
xmreplica VGB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ same w and l as the switch unit
xmvgboff VGB ref_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pulls vgb to vss in power-down
xcvgb VGB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3 pf against gate kickback
.ends nipox_bias
