* 32.768 kHz crystal bench model
* Motional branch Rm Lm Cm, shunt C0 and the 6 pF load on each pin. IMOT sets
* the motional current amplitude at the start of a transient: the DC operating
* point holds Cm charged to IMOT/(w Cm) through vkick, which drops to zero at
* 20 ns, so a run starts near its working amplitude instead of seconds early.
* SCALE divides Lm and multiplies Cm, which keeps the frequency and the ESR and
* shortens growth and decay by the same factor (the logic bench's crystal).
.subckt crystal XI XO VSS imot=0 scale=1
rm XI m1 30k
lm m1 m2 {6.7406k / scale}
vkick m2 m3 pwl(0 {imot/(2*3.14159265*32768*3.5f*scale)} 10n {imot/(2*3.14159265*32768*3.5f*scale)} 20n 0)
cm m3 XO {3.5f * scale}
c0 XI XO 1.5p
cxi XI VSS 6p
cxo XO VSS 6p
.ends crystal
