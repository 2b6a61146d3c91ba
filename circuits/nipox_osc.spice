* nipox oscillator core

.subckt nipox_bank_unit P N G PULL VSS
xtop P a sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ about 27 ff at nominal; sized so code 31 still reaches 2.417 ghz with the mim 16 % low at ff and -40 c, while the step at ss_hot with the mim high stays under 10 mhz
xswitch a G b VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ thick, the off switch sees most of the drain swing; 7 um trades on-state loss against off capacitance
xbottom N b sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ mirror of xtop, n on the top plate
xpulla a PULL VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ about 40 kohm, far above the plate reactance
xpullb b PULL VSS sky130_fd_pr__res_high_po w=0.35 l=40  $ same as the a side
.ends nipox_bank_unit

.subckt nipox_bank_driver VDDC VSS IN OUT
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, only leakage to sink
xp OUT IN VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, only leakage to source
.ends nipox_bank_driver

.subckt nipox_osc VDDC VDDB VSS DP DN XP XN VGB VCAS CORE_ON VTUNE C0 C1 C2 C3 C4 G0 G1 G2 G3 G4

* switch pair and cascodes
xm1p sp gp tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=120 mult=120 ad=0.73 as=0.73 pd=5.3 ps=5.3  $ 600 um, a few ohms at full gate swing; shared diffusions
xm1n sn gn tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=120 mult=120 ad=0.73 as=0.73 pd=5.3 ps=5.3  $ mirror of m1p
xm2p DP VCAS sp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=200 mult=200 ad=1.45 as=1.45 pd=10.3 ps=10.3  $ thick, carries the drain peak; 2 mm, because vcas from the 1.49 V rail leaves about 0.7 V of overdrive
xm2n DN VCAS sn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=200 mult=200 ad=1.45 as=1.45 pd=10.3 ps=10.3  $ mirror of m2p

* cross feedback and gate bias
xcfp DP gn sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.2 pf against the m1 gate, gate swing about 2/3 of the drain
xcfn DN gp sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ mirror of xcfp
xrgp gp VGB VSS sky130_fd_pr__res_high_po w=0.35 l=0.75  $ about 0.9 kohm, 20 times the gate reactance; the gate mean that the swing pumps settles within about 4 ns, because at the hot corners a slower tail showed in the packet drift
xrgn gn VGB VSS sky130_fd_pr__res_high_po w=0.35 l=0.75  $ mirror of xrgp

* footer and its taper
xfoot tail footer_gate VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=400 mult=400 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ 3 mm in fingers of 7.5 um, so the row keeps the core width, the tail stays near 20 mv at ss and 85 c; 2 mm cost 0.3 mw more
xtapern1 core_b CORE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 0.1 pf on the logic buffer
xtaperp1 core_b CORE_ON VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the n width for equal edges
xtapern2 footer_gate core_b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ taper of about four into the footer gate
xtaperp2 footer_gate core_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=64 mult=64 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the n width; the footer gate reaches 90 % about 3.7 ns after the EN edge at ss_cold, inside the start-up budget

* varactors behind coupling capacitors
xccvp DP vgp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 100 ff, gate swings about 0.5 v when depleted and 0.15 v when inverted
xccvn DN vgn sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ mirror of xccvp
xvarp VTUNE vgp VTUNE VDDC sky130_fd_pr__pfet_01v8 w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ well on vddc so the gate never reaches accumulation; inversion edge near vtune 1 v
xvarn VTUNE vgn VTUNE VDDC sky130_fd_pr__pfet_01v8 w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ mirror of xvarp
xrvp vgp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5  $ about 5 kohm, gate held at 0 v and back from the pumped shift within 10 ns
xrvn vgn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5  $ mirror of xrvp

* centring; the drawn drain wiring is the corner-stable capacitance
xcentrep VSS DP VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the centre, 3.3 mhz lower per um of w or 0.47 mhz per ff; 4 um moves code 31 at ff and -40 c under 2.417 ghz, and code 0 at ss_hot keeps 27 mhz above 2.484 ghz
xcentren VSS DN VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror of xcentrep

* output capacitors
xcop DP XP sky130_fd_pr__cap_mim_m3_1 w=42 l=42  $ 3.6 pf, with the 4 nh output coil each drain sees about 90 ohm
xcon DN XN sky130_fd_pr__cap_mim_m3_1 w=42 l=42  $ mirror of xcop

* bank, bit i has 2^i units
xdrv0 VDDC VSS C0 pull0 nipox_bank_driver
xdrv1 VDDC VSS C1 pull1 nipox_bank_driver
xdrv2 VDDC VSS C2 pull2 nipox_bank_driver
xdrv3 VDDC VSS C3 pull3 nipox_bank_driver
xdrv4 VDDC VSS C4 pull4 nipox_bank_driver
xb0u0 DP DN G0 pull0 VSS nipox_bank_unit
xb1u0 DP DN G1 pull1 VSS nipox_bank_unit
xb1u1 DP DN G1 pull1 VSS nipox_bank_unit
xb2u0 DP DN G2 pull2 VSS nipox_bank_unit
xb2u1 DP DN G2 pull2 VSS nipox_bank_unit
xb2u2 DP DN G2 pull2 VSS nipox_bank_unit
xb2u3 DP DN G2 pull2 VSS nipox_bank_unit
xb3u0 DP DN G3 pull3 VSS nipox_bank_unit
xb3u1 DP DN G3 pull3 VSS nipox_bank_unit
xb3u2 DP DN G3 pull3 VSS nipox_bank_unit
xb3u3 DP DN G3 pull3 VSS nipox_bank_unit
xb3u4 DP DN G3 pull3 VSS nipox_bank_unit
xb3u5 DP DN G3 pull3 VSS nipox_bank_unit
xb3u6 DP DN G3 pull3 VSS nipox_bank_unit
xb3u7 DP DN G3 pull3 VSS nipox_bank_unit
xb4u0 DP DN G4 pull4 VSS nipox_bank_unit
xb4u1 DP DN G4 pull4 VSS nipox_bank_unit
xb4u2 DP DN G4 pull4 VSS nipox_bank_unit
xb4u3 DP DN G4 pull4 VSS nipox_bank_unit
xb4u4 DP DN G4 pull4 VSS nipox_bank_unit
xb4u5 DP DN G4 pull4 VSS nipox_bank_unit
xb4u6 DP DN G4 pull4 VSS nipox_bank_unit
xb4u7 DP DN G4 pull4 VSS nipox_bank_unit
xb4u8 DP DN G4 pull4 VSS nipox_bank_unit
xb4u9 DP DN G4 pull4 VSS nipox_bank_unit
xb4u10 DP DN G4 pull4 VSS nipox_bank_unit
xb4u11 DP DN G4 pull4 VSS nipox_bank_unit
xb4u12 DP DN G4 pull4 VSS nipox_bank_unit
xb4u13 DP DN G4 pull4 VSS nipox_bank_unit
xb4u14 DP DN G4 pull4 VSS nipox_bank_unit
xb4u15 DP DN G4 pull4 VSS nipox_bank_unit

.ends nipox_osc
