* Bench tank noise: seeded thermal noise current on one tank node
.subckt tank_noise NODE VSS rp=150 tstep=164p f0=2.44g

* The samples are held for tstep, so their one-sided density is 2 sigma^2 tstep sinc^2(f tstep).
* sigma is set so that this equals 4kT/rp at f0; rp is the node's share of the tank loss.
* trrandom sets a breakpoint at every step, and each one restarts the step at a tenth of its
* size, so the step is long. At 80 ps the wake-up took 12 % more CPU time than at 160 ps and
* read f_ghz within 0.03 % and freq_ready_ppm within 11 ppm of it (tt and ss_cold).
* 164 ps, because no multiple of it meets an edge of the bench clock, of PD, of the tuning and
* mode benches' steps or a run's end: at 160 ps a step fell on the wake-up's 120 ns end, and
* ngspice stopped there at ff_hot with its time step too small.
.param xs={3.14159265*f0*tstep}
.param unit={sqrt(4*1.380649e-23/rp/(2*tstep))*xs/sin(xs)}
VU U VSS dc 0 trrandom(2 {tstep} 0 1 0)
BN NODE VSS I = {unit}*sqrt(temper+273.15)*v(U)

.ends tank_noise
