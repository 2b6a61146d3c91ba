nipox standby current with the reference running and the enable low
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* pd released at 100 ns so the reference starts as after a wake, en held low
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
ven en_s 0 0
xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code=15 vdd={vdd}
vtune vtune_s 0 0.9
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox
xport rfp rfn vpk tester_port

* no rf in standby, so a coarse step serves
.tran 1n 3u

.control
set num_threads=1
run
meas tran ivddc avg i(vvddc) from=2u to=3u
meas tran ivddb avg i(vvddb) from=2u to=3u
meas tran vgb avg v(xdut.vgb) from=2u to=3u
let vddc_ua = -ivddc * 1e6
let vddb_ua = -ivddb * 1e6
let total_ua = vddc_ua + vddb_ua
echo "i_standby_ua = $&total_ua"
echo "i_standby_vddc_ua = $&vddc_ua"
echo "i_standby_vddb_ua = $&vddb_ua"
echo "vgb_standby_v = $&vgb"
.endc
.end
