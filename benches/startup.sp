nipox start-up from a 1 mV tank seed
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8 code=13

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* pins through the tester's source impedance
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_s 0 0
xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code={code} vdd={vdd}
vtune vtune_s 0 0.9
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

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
