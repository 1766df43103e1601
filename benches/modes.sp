* CIERA mode changes: core count changed while awake, and a short power-down

.include ip/ciera_array.sp
.include ip/ciera_top.sp
.include benches/lib/iref_source.sp
.include benches/lib/div2_load.sp
.include benches/lib/tank_noise.sp
.include benches/lib/stimulus.sp
.include build/save/save_macro.sp

* supplies
VDD vdd 0 {vdd}
VTANK vtank 0 {vtank}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}

XDUT vdd vtank 0 iref pd cores1 cores0 bank2 bank1 bank0 vtune clk ready lop lon ciera_top
XREF irefs vref 0 iref_source
VIREF irefs iref 0
XLOAD lop lon vdrv 0 div2_load

* clock, bank and VTUNE from the common stimulus; its own PD and core pins are left unused
XSTIM clk pdunused c1unused c0unused bank2 bank1 bank0 vtune vdrv 0 stimulus tpd=5n code=4 vtune_frac=0.5

* core count 1, then 4 at 70 ns, 1 at 140 ns, 2 at 210 ns, 4 at 280 ns
* Every corner of these waveforms sits off the 164 ps grid of the noise sources' breakpoints.
* Where two breakpoints met, ngspice stopped on "timestep too small".
VC1 c1s 0 pwl(0 0 70.02n 0 70.13n {vdd} 140.02n {vdd} 140.13n 0 280.02n 0 280.13n {vdd})
RC1 c1s cores1 1k
VC0 c0s 0 pwl(0 0 210.02n 0 210.13n {vdd} 280.02n {vdd} 280.13n 0)
RC0 c0s cores0 1k

* PD released at 5 ns, then a 3 ns pulse at 350 ns
VPD pds 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 350.02n 0 350.13n {vdd} 353.02n {vdd} 353.13n 0)
XPD pds 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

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
.save v(pd) v(ready) v(cores1) v(cores0)

* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
set filetype=binary
tran 5p 430n 0 10p
write modes.raw
.endc

.end
