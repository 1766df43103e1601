* CIERA swing: buffer output into the divider input, steady state, parameter cores

.include ip/ciera_array.sp
.include ip/ciera_top.sp
.include benches/lib/iref_source.sp
.include benches/lib/div2_load.sp
.include benches/lib/tank_noise.sp
.include benches/lib/stimulus.sp
.include build/save/save_macro.sp

* supplies
* the reference and the bench drivers have their own supplies, so that the macro's current stands alone
VDD vdd 0 {vdd}
VTANK vtank 0 {vtank}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}

* macro, reference and load
XDUT vdd vtank 0 iref pd cores1 cores0 bank2 bank1 bank0 vtune clk ready lop lon ciera_top
XREF irefs vref 0 iref_source
VIREF irefs iref 0
XLOAD lop lon vdrv 0 div2_load

* mid code, mid VTUNE; PD falls at 5 ns
.param cores=4 code=4 vtune_frac=0.5
XSTIM clk pd cores1 cores0 bank2 bank1 bank0 vtune vdrv 0 stimulus tpd=5n cores={cores} code={code}
+ vtune_frac={vtune_frac}

* start-up noise on every tank node
XN0P xdut.p0 0 tank_noise
XN0N xdut.n0 0 tank_noise
XN1P xdut.p1 0 tank_noise
XN1N xdut.n1 0 tank_noise
XN2P xdut.p2 0 tank_noise
XN2N xdut.n2 0 tank_noise
XN3P xdut.p3 0 tank_noise
XN3N xdut.n3 0 tank_noise

* waveforms for the figures
.save i(vdd) i(vtank) i(viref)

* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
set filetype=binary
tran 5p 75n 0 10p
write swing.raw
.endc

.end
