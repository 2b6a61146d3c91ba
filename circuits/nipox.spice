* nipox top level

.subckt nipox VDDC VDDB VSS EN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTUNE RFP RFN VPK
xctrl VDDC VSS EN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 core_on ref_on c0 c1 c2 c3 c4 nipox_ctrl
xref VDDB VSS refen iref nipox_ref
xbias VDDC VDDB VSS iref ref_on core_on c0 c1 c2 c3 c4 refen vgb vcas g0 g1 g2 g3 g4 ipk nipox_bias
xosc VDDC VDDB VSS dp dn xp xn vgb vcas core_on VTUNE c0 c1 c2 c3 c4 g0 g1 g2 g3 g4 nipox_osc
xcoils VDDC dp dn xp xn RFP RFN nipox_coils
xpkdet VDDC VSS RFP RFN ipk VPK nipox_pkdet
.ends nipox
