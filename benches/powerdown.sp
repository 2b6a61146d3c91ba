nipox power-down current with the enable toggling
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* pd held high, en toggling every 100 ns
vpd pd_s 0 {vdd}
ven en_s 0 pulse(0 {vdd} 50n 100p 100p 100n 200n)
xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code=13 vdd={vdd}
vtune vtune_s 0 0.9
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox
xport rfp rfn vpk tester_port

.tran 1n 2u

.control
set num_threads=1
run
meas tran ivddc avg i(vvddc) from=1u to=2u
meas tran ivddb avg i(vvddb) from=1u to=2u
let current = -(ivddc + ivddb) * 1e6
echo "i_pd_ua = $&current"
.endc
.end
