* wire loads of nipox_osc for its schematic; none are estimated yet
.subckt nipox_osc_wires VSS
.ends nipox_osc_wires
