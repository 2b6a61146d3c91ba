nipox start-up from a 1 mV tank seed
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8 code=13
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* pins through the tester's source impedance
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_s en 50
vpd pd_s 0 0
rpd pd_s pd 50
vtrim0 trim0_s 0 {vdd*b0}
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 {vdd*b1}
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 {vdd*b2}
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 {vdd*b3}
rtrim3 trim3_s trim3 50
vtrim4 trim4_s 0 {vdd*b4}
rtrim4 trim4_s trim4 50
vtune vtune_s 0 0.9
rtune vtune_s vtune 1k

xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox
xport rfp rfn vpk tester_port

* about 1 mV tank seed at t = 0: 1 fC into the differential tank capacitance
iseed xdut.dn xdut.dp pulse(0 50u 0 10p 10p 20p 1)
.tran 2p 60n
.option interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(en) v(rfp,rfn) v(xdut.vcas) v(xdut.xosc.footer_gate)
.endc
.end
