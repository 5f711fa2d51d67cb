* sousplit buffer load coil

* Symmetric center-tapped coil for the buffer's tuned load. Each half is
* 0.2275 nH with k = 0.5, so a differential drive sees 0.341 nH per side.
* With the mixer load, the cascode drain and the wiring it resonates near
* 24.5 GHz, the middle of the oscillator's band over all corners.
.subckt sousplit_load_coil OUTP OUTN CT

* halves, Q 15 at 24 GHz
L1 OUTP 1 0.2275n
R1 1 CT 3.43
L2 2 OUTN 0.2275n
R2 CT 2 3.43

* coupling between halves
K1 L1 L2 0.5

* winding capacitance
C1 OUTP 0 3f
C2 OUTN 0 3f
C3 CT 0 2f

.ends sousplit_load_coil
