* waves: a sine and a square wave at 32.768 kHz for the Fourier tests

vsine sine 0 sin(0.2 0.3 32768 0 0 30)
vsquare square 0 pulse(-1 1 0 1n 1n 15.2577890625u 30.517578125u)

.control
set num_threads=1
tran 10n 183.10546875u 0 20n
write waves.raw
.endc
.end
