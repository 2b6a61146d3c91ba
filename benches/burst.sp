nipox bursts at codes 0, 31 and 0, a power-down pulse and a fresh enable
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* bursts at 1, 61, 106 and 420 ns; pd pulse at 132 ns with en still high
* en stays high for 263 ns after pd is released, well past the rail and bias settling, before the fresh edge
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 86n {vdd} 86.1n 0
+ 106n 0 106.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd} 450n {vdd} 450.1n 0)
vpd pd_s 0 pwl(0 0 132n 0 132.1n {vdd} 137n {vdd} 137.1n 0)

* code 0, then 31 from 43 ns, then 0 from 88 ns, each 18 ns ahead of the enable edge
vtrim0 trim0_s 0 pwl(0 0 43n 0 43.1n {vdd} 88n {vdd} 88.1n 0)
vtrim1 trim1_s 0 pwl(0 0 43n 0 43.1n {vdd} 88n {vdd} 88.1n 0)
vtrim2 trim2_s 0 pwl(0 0 43n 0 43.1n {vdd} 88n {vdd} 88.1n 0)
vtrim3 trim3_s 0 pwl(0 0 43n 0 43.1n {vdd} 88n {vdd} 88.1n 0)
vtrim4 trim4_s 0 pwl(0 0 43n 0 43.1n {vdd} 88n {vdd} 88.1n 0)

* varactor at mid-range, then 0.3 V and 1.5 V late in the first burst
vtune vtune_s 0 pwl(0 0.9 20n 0.9 20.1n 0.3 30n 0.3 30.1n 1.5 41n 1.5 41.1n 0.9)
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox
xport rfp rfn vpk tester_port

* ngspice's devices are silent in a transient, so the tank gets a seeded noise current:
* 0.9 uA rms over 10 GHz is the thermal noise of about 180 ohm across it, and a new
* sample every 50 ps sets five times fewer breakpoints than one every 10 ps
inoise xdut.dn xdut.dp dc 0 trrandom(2 50p 0 0.9u 0)
.tran 100p 460n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata burst.txt v(rfp,rfn) v(en) v(pd)
.endc
.end
