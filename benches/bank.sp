nipox tank resonance at every trim code
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8 code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* core held off, code set through the pins
ven en_s 0 0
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

* differential test current across the tank
iprobe xdut.dn xdut.dp dc 0 ac 1

.control
set num_threads=1
let step = 0
while step < 32
  alterparam code = $&step
  reset
  ac lin 601 2.0g 3.5g
  let reactance = imag(v(xdut.dp) - v(xdut.dn))
  meas ac fres when reactance=0 fall=1
  echo "resonance $&step $&fres"
  let step = step + 1
end
.endc
.end
