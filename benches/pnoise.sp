nipox phase noise estimate from the linearised core and a Leeson fit
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8 enable=0

* code 0 keeps every on-state thick bank switch out of the tank, because the kit gives
* such a switch negative thermal noise and .noise would read low
vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}
ven en_s 0 pwl(0 {vdd*enable} 1n {vdd*enable} 1.1n {vdd})
vpd pd_s 0 0
xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code=0 vdd={vdd}
vtune vtune_s 0 0.9
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox
xport rfp rfn vpk tester_port

* test current across the tank, and the 1 mV seed for the transient
iprobe xdut.dn xdut.dp dc 0 ac 1
iseed xdut.dn xdut.dp pulse(0 50u 0 10p 10p 20p 1)

* the operating point of a burst has the arming latch set
.nodeset v(xdut.xctrl.armed)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank alone: resonance, loaded q and parallel resistance
ac lin 601 1.5g 4g
let zr = real(v(xdut.dp) - v(xdut.dn))
let zi = imag(v(xdut.dp) - v(xdut.dn))
wrdata zoff.txt zr zi
noise v(xdut.dp, xdut.dn) iprobe lin 601 1.5g 4g
setplot noise1
wrdata noff.txt onoise_spectrum

* core biased on, linearised at its operating point
alterparam enable = 1
reset
ac lin 601 1.5g 4g
let zr = real(v(xdut.dp) - v(xdut.dn))
let zi = imag(v(xdut.dp) - v(xdut.dn))
wrdata zon.txt zr zi
noise v(xdut.dp, xdut.dn) iprobe lin 601 1.5g 4g
setplot noise3
wrdata non.txt onoise_spectrum

* carrier amplitude from a short burst
alterparam enable = 0
reset
tran 2p 30n
wrdata carrier.txt v(xdut.dp, xdut.dn)
.endc
.end
