* CIERA wake-up: power-down release to locked four-core oscillation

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

* four cores, mid code, mid VTUNE; PD falls at 5 ns
.param code=4 vtune_frac=0.5
XSTIM clk pd cores1 cores0 bank2 bank1 bank0 vtune vdrv 0 stimulus tpd=5n cores=4 code={code}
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

* tail line sense: one mirror diode unit on the line, so that the precharge figure reads current
VSENSE vdrv sense 0
XSENSE sense xdut.xbias.line 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* waveforms for the figures
.save v(pd) v(ready) v(xdut.pre) i(vsense)

* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
set filetype=binary
* 85 ns, checked against 120 ns runs at ss_cold, nominal and eight mismatch samples: every figure
* within 43 ppm, 0.06 %, 0.11 points of precharge error or 0.01 deg of the 120 ns reading. A 75 ns
* end read up to 89 ppm and 0.13 % low. Before the bias block's mirror diode
* went to 200 uA it settled the tail line with a time constant of 35 to 50 ns: the samples read at
* most 702 ppm at 85 ns and up to 1041 ppm at 120 ns (design failures, wake-up figures still
* moving at 85 ns).
* A 10 ps step ceiling moved every figure by under 0.1 % against 5 ps on the first cut's
* wake-up at tt.
tran 5p 85n 0 10p
write wakeup.raw
.endc

.end
