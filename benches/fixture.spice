* nipox tester fixture

.subckt tester_port RFP RFN VPK
rport RFP RFN 50
rp RFP 0 10k
rn RFN 0 10k
rpk VPK 0 1meg
cpk VPK 0 10p
.ends tester_port

* pin source impedances
.subckt tester_pins EN_S PD_S TRIM0_S TRIM1_S TRIM2_S TRIM3_S TRIM4_S VTUNE_S EN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTUNE
ren EN_S EN 50
rpd PD_S PD 50
rtrim0 TRIM0_S TRIM0 50
rtrim1 TRIM1_S TRIM1 50
rtrim2 TRIM2_S TRIM2 50
rtrim3 TRIM3_S TRIM3 50
rtrim4 TRIM4_S TRIM4 50
rtune VTUNE_S VTUNE 1k
.ends tester_pins

* a fixed trim code at VDDC levels
.subckt tester_code TRIM0_S TRIM1_S TRIM2_S TRIM3_S TRIM4_S params: code=0 vdd=1.2
vbit0 TRIM0_S 0 {vdd*(code-2*floor(code/2))}
vbit1 TRIM1_S 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 TRIM2_S 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 TRIM3_S 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 TRIM4_S 0 {vdd*(floor(code/16)-2*floor(code/32))}
.ends tester_code
