nipox reference start-up from a supply ramp and from power-down
.include ../circuits/nipox.spice
.include fixture.spice
.param vdd=1.2 vddb=1.8

vvddc vddc 0 {vdd}
vvddb vddb 0 pwl(0 0 0.5u {vddb})

vpd pd_s 0 pwl(0 0 2.5u 0 2.5001u {vdd} 3u {vdd} 3.0001u 0)
ven en_s 0 0
xcode trim0_s trim1_s trim2_s trim3_s trim4_s tester_code code=0 vdd={vdd}
vtune vtune_s 0 0.9
xpins en_s pd_s trim0_s trim1_s trim2_s trim3_s trim4_s vtune_s en pd trim0 trim1 trim2 trim3 trim4 vtune tester_pins

* the macro as wired at the top level, with an ammeter in the reference output
xctrl vddc 0 en pd trim0 trim1 trim2 trim3 trim4 core_on ref_on c0 c1 c2 c3 c4 nipox_ctrl
xref vddb 0 refen iref nipox_ref
vmeter iref iref_bias 0
xbias vddc vddb 0 iref_bias ref_on core_on c0 c1 c2 c3 c4 refen vgb vcas g0 g1 g2 g3 g4 ipk nipox_bias
xosc vddc vddb 0 dp dn xp xn vgb vcas core_on vtune c0 c1 c2 c3 c4 g0 g1 g2 g3 g4 nipox_osc
xcoils vddc dp dn xp xn rfp rfn nipox_coils
xpkdet vddc 0 rfp rfn ipk vpk nipox_pkdet
xport rfp rfn vpk tester_port

.tran 1n 5u

.control
set num_threads=1
run
meas tran i_ramp avg i(vmeter) from=2.0u to=2.4u
meas tran i_off avg i(vmeter) from=2.8u to=2.95u
meas tran i_final avg i(vmeter) from=4.5u to=5u
meas tran t_release when v(pd)=0.55 fall=1
let target = 0.9 * i_final
meas tran t_up when i(vmeter)=$&target rise=1 from=3u
let t_start = (t_up - t_release) * 1e6
let iref_ua = i_final * 1e6
let started = (i_ramp gt 5e-6) * (i_off lt 0.02 * i_final) * (abs(i_ramp / i_final - 1) lt 0.05) * (t_start lt 1)
echo "t_start_us = $&t_start"
echo "iref_ua = $&iref_ua"
echo "started = $&started"
.endc
.end
