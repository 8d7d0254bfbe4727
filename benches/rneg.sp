* rneg: negative resistance seen by the motional branch at 32.768 kHz

* supplies and bias
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
ibias vddh nbias 2n
rbias vddh nbias 10G

* controls at code 011, enabled, SETTLE released
ven en_s_src 0 {vddh}
ren2 en_s_src en 1k
vc2 code2 0 0
vc1 c1_src 0 {vddh}
rc1 c1_src code1 1k
vc0 c0_src 0 {vddh}
rc0 c0_src code0 1k
vset settle 0 0

xamp xi xo nbias en code2 code1 code0 settle vdda vddh 0 amp_core

* crystal shunt and pin loads, motional branch removed
c0 xi xo 1.5p
cxi xi 0 6p
cxo xo 0 6p

* test current into XI, out of XO
iac xo xi dc 0 ac 1

* thermal voltage for the VDS/UT figures
but ut 0 v=8.617e-5*(temper+273.15)

.control
set num_threads=1
op
let ut_v = v(ut)
let vsd_p_ut = (v(xamp.p0a) - v(xo)) / ut_v
let vds_n_ut = (v(xamp.n0a) - v(xamp.sn)) / ut_v
let vds_sink_ut = v(xamp.s0) / ut_v
let xi_dc_mv = v(xi) * 1000
let sn_mv = v(xamp.sn) * 1000
let idd_na = -i(vdda) * 1e9
print xi_dc_mv sn_mv idd_na vsd_p_ut vds_n_ut vds_sink_ut
ac lin 1 32768 32768
let z = v(xi) - v(xo)
let rneg_kohm = real(z) / 1000
print rneg_kohm
.endc
.end
