* sousplit buffer load coil

* Symmetric center-tapped coil for the buffer's tuned load. Each half is
* 0.239 nH with k = 0.5, so a differential drive sees 0.359 nH per side.
* With the mixer load, the cascode drain and the wiring it resonates near
* 23.9 GHz. The band's bottom at ss_cold sets the least swing, because the
* top of the band has the most tap swing.
.subckt sousplit_load_coil OUTP OUTN CT

* halves, Q 15 at 24 GHz
L1 OUTP 1 0.239n
R1 1 CT 3.60
L2 2 OUTN 0.239n
R2 CT 2 3.60

* coupling between halves
K1 L1 L2 0.5

* winding capacitance
C1 OUTP 0 3f
C2 OUTN 0 3f
C3 CT 0 2f

.ends sousplit_load_coil
