* Bench tank noise: seeded thermal noise current on one tank node
.subckt tank_noise NODE VSS rp=150 tstep=80p f0=2.44g

* The samples are held for tstep, so their one-sided density is 2 sigma^2 tstep sinc^2(f tstep).
* sigma is set so that this equals 4kT/rp at f0; rp is the node's share of the tank loss.
* trrandom sets a breakpoint at every step, so the step is 80 ps: a 40 ps step cost 30 % more CPU
* time for the same figures. Neither meets an edge of the 200 MHz clock.
.param xs={3.14159265*f0*tstep}
.param unit={sqrt(4*1.380649e-23/rp/(2*tstep))*xs/sin(xs)}
VU U VSS dc 0 trrandom(2 {tstep} 0 1 0)
BN NODE VSS I = {unit}*sqrt(temper+273.15)*v(U)

.ends tank_noise
