* 32.768 kHz crystal bench model
* Motional branch Rm Lm Cm, shunt C0 and the 6 pF load on each pin. IMOT is the
* motional current at t = 0 (used with uic), so a run can start near its
* working amplitude instead of waiting seconds for the growth.
.subckt crystal XI XO VSS imot=0
rm XI m1 30k
lm m1 m2 6.7406k ic={imot}
cm m2 XO 3.5f
c0 XI XO 1.5p
cxi XI VSS 6p
cxo XO VSS 6p
.ends crystal
