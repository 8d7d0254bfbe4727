* scaled_loop: duty-cycled loop on transistors, crystal scaled to Lm/20 and Cm x 20

.include $ROOT/benches/crystal.sp
.include $ROOT/cells/buntick.sp
.include $ROOT/benches/fsm_cosim.sp

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vddd vddd 0 {vddh}

* bias, 2 nA from VDDH with 10 GOhm of output resistance
ibias vddh ibias 2n
rbias vddh ibias 10G

* code 011, reset released after 50 us, MODE rises at 3 ms
vcode2 code2 0 0
vcode1 code1_src 0 {vddh}
rcode1 code1_src code1 10k
vcode0 code0_src 0 {vddh}
rcode0 code0_src code0 10k
vreset reset_src 0 pwl(0 0 50u 0 50.2u {vddh})
rreset reset_src reset_n 10k
vmode mode_src 0 pwl(0 0 3m 0 3.0002m {vddh})
rmode mode_src mode 10k

* Crystal at the working amplitude of continuous mode (make working-amplitude: 276, 401
* and 479 nA at slow_cold, typical and fast_hot), scaled so that growth and decay run
* 20 times faster at the same frequency and ESR
.param imot={vdd < 0.525 ? 276n : (vdd > 0.575 ? 479n : 401n)}
xq xi xo 0 crystal imot={imot} scale=20

xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
* STALL held low: the clock-stop detector is not yet joined to the macro
xfsm clk cmp_lo cmp_hi mode reset_n 0 en cmp_en settle vddd 0 fsm_cosim

* CLK into one clock-tree root cell and its wire
xload clk_load clk vddh 0 sg13g2_buf_1
cw_clk clk 0 10f

* The oscillator bench's settings. Gear at 0.1 us adds about 6 kOhm to the real crystal
* and a twentieth of that to the scaled one, whose Lm is a twentieth. chgtol 1e-16 as in
* the reenable deck, whose EN edges stopped at 1e-15.
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3
.control
set num_threads=1
save v(clk) v(en) v(cmp_en) v(cmp_lo) v(cmp_hi) v(xi) v(vdda) v(vddh) i(vdda) i(vddl) i(vddh) i(v.xq.vkick)
tran 0.1u 78m 0 0.1u
write scaled_loop.raw v(clk) v(en) v(cmp_en) v(cmp_lo) v(cmp_hi) v(xi) v(vdda) v(vddh) i(vdda) i(vddl) i(vddh) i(v.xq.vkick)
meas tran xi_end max v(xi) from=77m to=78m
print xi_end
.endc
.end
