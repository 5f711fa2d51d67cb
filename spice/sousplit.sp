* sousplit top level
.include sousplit_coil.sp
.include sousplit_load_coil.sp

* The regulator's sense input VFB is a port here, so that a testbench can open its loop with the whole
* circuit as the load. sousplit below closes it on VREG.
.subckt sousplit_open VDD VSS VREF VTUNE RANGE EN OUTP OUTN VFB VREG

* bias and regulator
xbias VDD VREF ib_ota ib_buf VSS nref nref sousplit_bias
xldo VDD VREF ib_ota VFB VREF_F VREG VSS sousplit_ldo

* oscillator core on the tapped tank coil
xcore VREG VSS DP DN GP GN EN RANGE VTUNE sousplit_core
xtank GP DP VREG DN GN sousplit_coil

* LO buffer and its tuned load
xbuf VDD VREG ib_buf DP DN OUTP OUTN VSS sousplit_buffer
xload OUTP OUTN VDD sousplit_load_coil

* wiring estimates between the blocks
xwdp DP VSS cparasitic c=3f
xwdn DN VSS cparasitic c=3f
xwop OUTP VSS cparasitic c=4f
xwon OUTN VSS cparasitic c=4f
xwreg VREG VSS cparasitic c=20f

.ends sousplit_open

.subckt sousplit VDD VSS VREF VTUNE RANGE EN OUTP OUTN
xopen VDD VSS VREF VTUNE RANGE EN OUTP OUTN vreg vreg sousplit_open
.ends sousplit
