nipox bias rail loop gain, divider on and off
.param vdd=1.2 vddb=1.8 on=1

vvddc vddc 0 {vdd}
vvddb vddb 0 {vddb}

* reference and bias as in the macro; the rail under test mirrors their currents
vrefon ref_on 0 {vdd}
xref vddb 0 refen iref nipox_ref
xbias vddc vddb 0 iref ref_on 0 0 0 0 0 0 refen vgb vcas_idle g0 g1 g2 g3 g4 ipk nipox_bias
vipk ipk 0 0.3

* loop broken at the feedback divider: 1 H carries the dc, 1 F the test signal
xrail vddb 0 iref xbias.pgate vddb 0 rail sense nipox_rail
lbreak rail sense 1
cinject sense drive 1
vdrive drive 0 dc 0 ac 1

* real load: the divider with its switch, and the cascode gates of a running core
vcorebuf core_buf 0 {vdd*on}
vcoreoff core_off 0 {vdd*(1-on)}
xcascode vddc 0 rail core_buf core_off 0 0 vcas nipox_cascode
vcore core_on 0 {vdd*on}
xosc vddc vddb 0 dp dn xp xn vgb vcas core_on vtune 0 0 0 0 0 g0 g1 g2 g3 g4 nipox_osc
vtune vtune 0 0.9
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
