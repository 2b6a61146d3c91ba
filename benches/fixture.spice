* nipox tester fixture

.subckt tester_port RFP RFN VPK
rport RFP RFN 50
rp RFP 0 10k
rn RFN 0 10k
rpk VPK 0 1meg
cpk VPK 0 10p
.ends tester_port
