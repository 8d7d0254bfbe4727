* rc_ac: three known networks driven by 1 A AC for the measure package tests

* passive, 100 kOhm parallel to 10 pF, node pas to ground
rpas pas 0 100k
cpas pas 0 10p
ipas 0 pas dc 0 ac 1

* net conductance of -1/200 kOhm: 200 kOhm parallel to a -10 uS VCCS
rneg neg 0 200k
gneg neg 0 neg 0 -10u
cneg neg 0 10p
ineg 0 neg dc 0 ac 1

* floating pair, 100 kOhm parallel to 10 pF between xi and xo, driven as
* the amplifier benches drive it; xo is held by 1 Ohm so the whole current
* returns through the network
rpair xi xo 100k
cpair xi xo 10p
rhold xo 0 1
ipair xo xi dc 0 ac 1

.control
set num_threads=1
ac lin 51 30k 35k
write rc_ac.raw

* operating point first, then the sweep appended to the same file
op
write rc_two.raw
set appendwrite
setplot ac1
write rc_two.raw
.endc
.end
