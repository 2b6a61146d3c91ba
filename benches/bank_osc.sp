nipox drawn oscillator core, tank resonance at every trim code
.include ../circuits/nipox_coils.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8 code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* rails through their source resistance
vvddc vddc_s 0 {vdd}
rvddc vddc_s vddc 1
vvddb vddb_s 0 {vddb}
rvddb vddb_s vddb 10

* bias and control pins, core held off
vvgb vgb_s 0 0.84
rvgb vgb_s vgb 1k
vvcas vcas_s 0 1.4
rvcas vcas_s vcas 100
vcore core_s 0 0
rcore core_s core_on 50
vtune vtune_s 0 0.9
rtune vtune_s vtune 1k

* code bits: driver inputs from vddc, switch gates from vddb
vc0 c0_s 0 {vdd*b0}
rc0 c0_s c0 50
vc1 c1_s 0 {vdd*b1}
rc1 c1_s c1 50
vc2 c2_s 0 {vdd*b2}
rc2 c2_s c2 50
vc3 c3_s 0 {vdd*b3}
rc3 c3_s c3 50
vc4 c4_s 0 {vdd*b4}
rc4 c4_s c4 50
vg0 g0_s 0 {vddb*b0}
rg0 g0_s g0 1k
vg1 g1_s 0 {vddb*b1}
rg1 g1_s g1 1k
vg2 g2_s 0 {vddb*b2}
rg2 g2_s g2 1k
vg3 g3_s 0 {vddb*b3}
rg3 g3_s g3 1k
vg4 g4_s 0 {vddb*b4}
rg4 g4_s g4 1k

xdut vddc vddb 0 dp dn xp xn vgb vcas core_on vtune c0 c1 c2 c3 c4 g0 g1 g2 g3 g4 nipox_osc
xcoils vddc dp dn xp xn rfp rfn nipox_coils
xport rfp rfn vpk tester_port

* differential test current across the tank
iprobe dn dp dc 0 ac 1

.control
set num_threads=1
let step = 0
while step < 32
  alterparam code = $&step
  reset
  ac lin 361 2.3g 3.2g
  let reactance = imag(v(dp) - v(dn))
  let resistance = real(v(dp) - v(dn))
  let delivered = mag(v(rfp) - v(rfn))^2 / (50 * resistance)
  meas ac fres when reactance=0 fall=1
  meas ac share find delivered at=fres
  echo "resonance $&step $&fres"
  echo "delivered $&step $&share"
  let step = step + 1
end
.endc
.end
