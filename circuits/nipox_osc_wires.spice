* written by layout/wire_loads.py from build/extracted/nipox_osc.spice; do not edit
.subckt nipox_osc_wires VDDC VDDB VSS DP DN XP XN VGB VCAS CORE_ON VTUNE C0 C1 C2 C3 C4 G0 G1 G2 G3 G4 sp gp tail sn gn footer_gate core_b vgp vgn pull0 pull1 pull2 pull3 pull4
cw0 VDDC VSS 238.70f
cw1 VDDC DP 9.59f
cw2 VDDC DN 9.63f
cw3 VDDC CORE_ON 8.76f
cw4 VDDC VTUNE 3.96f
cw5 VDDC C0 2.14f
cw6 VDDC footer_gate 53.35f
cw7 VDDC core_b 28.97f
cw8 VDDC vgp 4.96f
cw9 VDDC vgn 5.93f
cw10 VDDB VSS 11.78f
cw11 VDDB VGB 14.01f
cw12 VSS DP 160.93f
cw13 VSS DN 164.61f
cw14 VSS XP 29.98f
cw15 VSS XN 29.98f
cw16 VSS VGB 16.87f
cw17 VSS VCAS 94.79f
cw18 VSS CORE_ON 4.98f
cw19 VSS VTUNE 9.42f
cw20 VSS C0 4.38f
cw21 VSS C1 6.40f
cw22 VSS C2 6.00f
cw23 VSS C3 5.61f
cw24 VSS C4 4.46f
cw25 VSS G0 16.79f
cw26 VSS G1 7.36f
cw27 VSS G2 10.12f
cw28 VSS G3 13.87f
cw29 VSS G4 37.22f
cw30 VSS sp 54.81f
cw31 VSS gp 38.42f
cw32 VSS tail 554.72f
cw33 VSS sn 84.27f
cw34 VSS gn 39.08f
cw35 VSS footer_gate 221.99f
cw36 VSS core_b 17.77f
cw37 VSS vgp 8.59f
cw38 VSS vgn 6.82f
cw39 VSS pull0 22.14f
cw40 VSS pull1 7.43f
cw41 VSS pull2 11.71f
cw42 VSS pull3 16.29f
cw43 VSS pull4 37.27f
cw44 DP DN 73.81f
cw45 DP XP 62.74f
cw46 DP VCAS 83.12f
cw47 DP sp 189.62f
cw48 DP sn 7.51f
cw49 DP gn 21.87f
cw50 DP vgp 3.24f
cw51 DN XN 62.74f
cw52 DN VCAS 83.07f
cw53 DN sp 11.06f
cw54 DN gp 21.88f
cw55 DN sn 185.90f
cw56 DN vgn 2.88f
cw57 VGB VTUNE 2.14f
cw58 VCAS sp 144.18f
cw59 VCAS gp 2.08f
cw60 VCAS sn 116.87f
cw61 VCAS gn 2.08f
cw62 CORE_ON core_b 6.02f
cw63 VTUNE vgp 5.74f
cw64 VTUNE vgn 5.71f
cw65 G0 G1 13.19f
cw66 G1 G2 13.29f
cw67 G2 G3 13.49f
cw68 G3 G4 15.19f
cw69 sp gp 13.87f
cw70 sp tail 97.55f
cw71 sp sn 144.43f
cw72 sp gn 4.34f
cw73 gp tail 37.10f
cw74 gp sn 2.30f
cw75 gp gn 24.21f
cw76 gp vgn 2.76f
cw77 tail sn 96.72f
cw78 tail gn 66.44f
cw79 tail footer_gate 49.40f
cw80 sn gn 10.58f
cw81 footer_gate core_b 16.59f
cw82 vgp vgn 3.59f
cw83 pull0 pull1 17.71f
cw84 pull0 pull3 2.20f
cw85 pull0 pull4 3.78f
cw86 pull1 pull2 18.09f
cw87 pull1 pull3 2.11f
cw88 pull1 pull4 3.90f
cw89 pull2 pull3 18.90f
cw90 pull2 pull4 4.29f
cw91 pull3 pull4 22.05f
.ends nipox_osc_wires
