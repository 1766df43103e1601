* CIERA power-down current, clock running

.include ip/ciera_array.sp
.include ip/ciera_top.sp
.include benches/lib/iref_source.sp
.include benches/lib/div2_load.sp
.include benches/lib/stimulus.sp

* supplies
* the reference and the bench drivers have their own supplies, so that the macro's current stands alone
VDD vdd 0 {vdd}
VTANK vtank 0 {vtank}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}

XDUT vdd vtank 0 iref pd cores1 cores0 bank2 bank1 bank0 vtune clk ready lop lon ciera_top
XREF irefs vref 0 iref_source
VIREF irefs iref 0
XLOAD lop lon vdrv 0 div2_load

* PD held past the end of the run, CLK at 200 MHz, every bank switch on
XSTIM clk pd cores1 cores0 bank2 bank1 bank0 vtune vdrv 0 stimulus tpd=1 cores=4 code=7 vtune_frac=1

* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
tran 10p 60n
* average over the last eight clock periods, from a transient
meas tran i_vdd avg i(vdd) from=20n to=60n
meas tran i_vtank avg i(vtank) from=20n to=60n
meas tran i_pin avg i(viref) from=20n to=60n
meas tran iref_pin_v avg v(iref) from=20n to=60n
let ipd = (i_pin - i_vdd - i_vtank)*1e6
echo "ipd_ua = $&ipd"
.endc

.end
