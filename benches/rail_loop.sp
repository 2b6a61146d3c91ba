nipox bias rail loop gain, divider on and off
.param vdd=1.2 vddb=1.8 on=1

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* reference and its mirror diode, as in nipox_bias
xref vddb 0 vddb iref nipox_ref
xmref iref iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xmfeed pgate iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xmpd pgate pgate vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* loop broken at the feedback divider: 1 H carries the dc, 1 F the test signal
xrail vddb 0 iref pgate vddb 0 rail sense nipox_rail
lbreak rail sense 1
cinject sense drive 1
vdrive drive 0 dc 0 ac 1

* real load: the divider with its switch, and the cascode gates of a running core
vcorebuf core_buf 0 {vdd*on}
vcoreoff core_off 0 {vdd*(1-on)}
xcascode 0 rail core_buf core_off vcas nipox_cascode
vvgb vgb 0 0.8
vcore core_on 0 {vdd*on}
xosc vddc vddb 0 dp dn xp xn vgb vcas core_on vtune 0 0 0 0 0 g0 g1 g2 g3 g4 nipox_osc
vtune vtune 0 0.9
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
xcoils vddc dp dn xp xn rfp rfn nipox_coils
rport rfp rfn 50

.control
set num_threads=1
foreach state 1 0
  alterparam on = $state
  reset
  op
  print v(rail)
  ac dec 40 1k 10g
  let loop = -v(rail)/v(sense)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  meas ac ugf_hz when gain=1 fall=1
  meas ac phase_ugf find phase at=ugf_hz
  let pm = 180 + phase_ugf
  let ugf = ugf_hz/1e6
  let gain_db = db(gain[0])
  if $state = 1
    echo "pm_on_deg = $&pm"
    echo "ugf_on_mhz = $&ugf"
    echo "gain_on_db = $&gain_db"
  else
    echo "pm_off_deg = $&pm"
    echo "ugf_off_mhz = $&ugf"
    echo "gain_off_db = $&gain_db"
  end
end
.endc
.end
