nipox tank resonance at every trim code
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8 code=0

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* core held off, code set through the pins
ven en_s 0 0
vpd pd_s 0 0
xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code={code} vdd={vdd}
vtune vtune_s 0 0.9
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

xdut vddc vddb 0 en pd trim0 trim1 trim2 trim3 trim4 vtune rfp rfn vpk nipox
xport rfp rfn vpk tester_port

* differential test current across the tank
iprobe xdut.dn xdut.dp dc 0 ac 1

.control
set num_threads=1
let step = 0
while step < 32
  alterparam code = $&step
  reset
  ac lin 361 2.3g 3.2g
  let reactance = imag(v(xdut.dp) - v(xdut.dn))
  let resistance = real(v(xdut.dp) - v(xdut.dn))
  let delivered = mag(v(rfp) - v(rfn))^2 / (50 * resistance)
  meas ac fres when reactance=0 fall=1
  meas ac share find delivered at=fres
  echo "resonance $&step $&fres"
  echo "delivered $&step $&share"
  let step = step + 1
end
.endc
.end
