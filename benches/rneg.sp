* rneg: negative resistance seen by the motional branch at 32.768 kHz

.include $ROOT/cells/buntick.sp

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
ibias vddh ibias 2n
rbias vddh ibias 10G

* controls: code 011, enabled, comparators off, SETTLE released
ven en_src 0 {vddh}
ren en_src en 10k
vcode2 code2 0 0
vcode1 code1_src 0 {vddh}
rcode1 code1_src code1 10k
vcode0 code0_src 0 {vddh}
rcode0 code0_src code0 10k
vcmp_en cmp_en 0 0
vsettle settle 0 0

* whole macro, so the comparator and buffer inputs load XI
xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
cload clk 0 20f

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

* The comparators' inputs hang on TOhm pseudo-resistors at slow_cold, where
* Newton iteration finds no DC solution. Their operating point then comes from
* 20 ms of transient settling, long against the amplifier's 3 ms, instead of
* ngspice's default 10 us. Steps of 1 us: with 10 us the settling run stopped on
* NBIAS with 'timestep too small' at ss with bcs passives.
optran 1 1 1 1u 20m 0
op
let ut_v = v(ut)
let vsd_p_ut = (v(xdut.xamp.p0a) - v(xo)) / ut_v
let vds_n_ut = (v(xdut.xamp.n0a) - v(xdut.xamp.sn)) / ut_v
let vds_sink_ut = v(xdut.xamp.s0) / ut_v
let xi_dc_mv = v(xi) * 1000
let xo_dc_mv = v(xo) * 1000
let idd_na = -i(vdda) * 1e9
print xi_dc_mv xo_dc_mv idd_na vsd_p_ut vds_n_ut vds_sink_ut
ac lin 1 32768 32768
let z = v(xi) - v(xo)
let rneg_kohm = real(z) / 1000
print rneg_kohm
.endc
.end
