* supply_pulse: 0.55 V supply with a steady and a pulsed load, and a clock
* that marks the load's periods

vdda sup 0 dc 0.55
rload sup 0 55meg
iload sup 0 pulse(0 200n 2u 100n 100n 2.4u 10u)
vclk clk 0 pulse(0 1 1u 50n 50n 4.95u 10u)

.control
set num_threads=1
tran 10n 100u 0 20n
write supply_pulse.raw
.endc
.end
