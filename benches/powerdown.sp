nipox power-down current with the enable toggling
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* pd held high, en toggling every 100 ns
vpd pd_s 0 {vdd}
rpd pd_s pd 50
ven en_s 0 pulse(0 {vdd} 50n 100p 100p 100n 200n)
ren en_s en 50
vtrim0 trim0_s 0 {vdd}
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 {vdd}
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 {vdd}
rtrim3 trim3_s trim3 50
vtrim4 trim4_s 0 0
rtrim4 trim4_s trim4 50
vtune vtune_s 0 0.9
rtune vtune_s vtune 1k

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
