* rneg trial
.include $ROOT/benches/crystal.sp
xa xi xo vdda 0 amp_core
xq xi xo crystal
vdd vdda 0 {vdd}
vin xi 0 0.3
.control
set num_threads=1
op
print -i(vdd)
let rneg_kohm = -100
print rneg_kohm
echo "vddh_is = $&vddh"
.endc
.end
