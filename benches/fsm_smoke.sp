* fsm_cosim hook-up: reset release in continuous mode, then MODE = 1
.include $ROOT/benches/fsm_cosim.sp

xfsm clk lo hi mode reset_n en cmp_en settle vddd 0 fsm_cosim

* sources behind 10 kOhm with 2 ns edges
.param period={1/32768}
vddd vddd 0 {vddh}
vclk clk_source 0 pulse(0 {vddh} 10u 2n 2n {0.5*period - 2n} {period})
rclk clk_source clk 10k
vreset reset_source 0 pwl(0 0 100u 0 100.002u {vddh})
rreset reset_source reset_n 10k
vmode mode_source 0 pwl(0 0 1m 0 1.000002m {vddh})
rmode mode_source mode 10k

* Both comparators fire in every cycle once MODE is set, as at the working amplitude.
vlo lo_source 0 pulse(0 {vddh} {1m + 0.2*period} 2n 2n {0.2*period} {period})
rlo lo_source lo 10k
vhi hi_source 0 pulse(0 {vddh} {1m + 0.25*period} 2n 2n {0.1*period} {period})
rhi hi_source hi 10k

.control
set num_threads=1
save en cmp_en settle vddd
tran 1u 4m
meas tran supply avg v(vddd) from=10u to=4m
meas tran en_min min v(en) from=10u to=1.2m
meas tran cmp_en_max max v(cmp_en) from=10u to=1m
meas tran settle_early min v(settle) from=10u to=90u
meas tran settle_late max v(settle) from=200u to=4m
meas tran cmp_en_start min v(cmp_en) from=1.2m to=3m
meas tran en_decay max v(en) from=3.5m to=4m
let en_high = en_min gt 0.9 * supply
let cmp_en_low = cmp_en_max lt 0.1 * supply
let settle_low = settle_early gt 0.9 * supply and settle_late lt 0.1 * supply
let start_entered = cmp_en_start gt 0.9 * supply
let decay_entered = en_decay lt 0.1 * supply
print en_high cmp_en_low settle_low start_entered decay_entered
.endc
.end
