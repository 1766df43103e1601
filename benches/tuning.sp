CIERA tuning: four coupled cores, every bank code at three VTUNE points

.include ip/ciera_array.sp
.include benches/lib/iref_source.sp
.include benches/lib/tank_noise.sp
.include benches/lib/div2_load.sp

* supplies
VDD vdd 0 {vdd}
VTK vtank 0 {vtank}

* tail bias, ten kit references into a 50/0.5 diode that drives all four tail lines
* The macro's diode is a tenth of this at 50 uA, at the same current density. Its line settles
* in about 20 ns after each step of the cores' amplitude, and the frequency followed it; this
* line settles in a few ns, and the plateaus measure the tank alone.
XREF0 tail vdd 0 iref_source
XREF1 tail vdd 0 iref_source
XREF2 tail vdd 0 iref_source
XREF3 tail vdd 0 iref_source
XREF4 tail vdd 0 iref_source
XREF5 tail vdd 0 iref_source
XREF6 tail vdd 0 iref_source
XREF7 tail vdd 0 iref_source
XREF8 tail vdd 0 iref_source
XREF9 tail vdd 0 iref_source
XD tail tail 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* varactor gate bias, VDD/3 from equal poly resistors of about 300 ohm
* VG carries about 30 pF of varactor coupling, and a code change draws the plates' charge
* from it. Behind the macro's 2.7 kohm it recovers in about 80 ns; behind 200 ohm in a few,
* so that each plateau reads the static tuning curve.
XRG1 vdd vgm 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRG2 vgm vg 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRG3 vg 0 0 sky130_fd_pr__res_high_po w=5.73 l=4

* every link on, gate lines through 300 ohm
XRL01 vdd g01 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRL12 vdd g12 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRL23 vdd g23 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRL30 vdd g30 0 sky130_fd_pr__res_high_po w=5.73 l=4

* Schedule: 28 ns of start-up, then each code in turn, counting up from 0. VTUNE runs up
* through 0, 1/2 and 1 of VDD on even codes and back down on odd ones. A code's first point
* lasts 42 ns: the bank logic, the bank plates and the varactor gates settle through their
* bias resistors (4e-4 from the final frequency 30 ns and 2e-4 from it 36 ns after code 3
* went to 4, extracted array at ss_hot). After a VTUNE step the varactor gates, kicked through the varactors,
* return through 4.5 kohm with about 20 ns, longest as the varactors turn on from 1/2 to 1
* of VDD: that point lasts 56 ns, the 1/2 point 48 ns and the last point of a falling sweep 32 ns.
* At 12 ns a point read the flat end 3e-4 the wrong way, so there are three points a code, not
* five. At 32 ns the 1/2 point at ss_cold read code 2's flat end 2.4e-4 the wrong way, still
* falling about 0.1 MHz every 4 ns. With a 40 ns first point, an edge fell at 742.1 ns, on a step
* of the bench noise (164 ps), so the first point is 42 ns. The measurement finds the plateaus
* from these source nodes.
VB0 b0s 0 pwl(0 0 174n 0 174.1n {vdd} 296n {vdd} 296.1n 0 442n 0 442.1n {vdd} 564n {vdd} 564.1n 0
+ 710n 0 710.1n {vdd} 832n {vdd} 832.1n 0 978n 0 978.1n {vdd})
VB1 b1s 0 pwl(0 0 296n 0 296.1n {vdd} 564n {vdd} 564.1n 0 832n 0 832.1n {vdd})
VB2 b2s 0 pwl(0 0 564n 0 564.1n {vdd})
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k

VT vts 0 pwl(0 0 70n 0 70.1n {0.5*vdd} 118n {0.5*vdd} 118.1n {vdd} 216n {vdd} 216.1n {0.5*vdd}
+ 264n {0.5*vdd} 264.1n 0 338n 0 338.1n {0.5*vdd} 386n {0.5*vdd} 386.1n {vdd} 484n {vdd}
+ 484.1n {0.5*vdd} 532n {0.5*vdd} 532.1n 0 606n 0 606.1n {0.5*vdd} 654n {0.5*vdd} 654.1n {vdd}
+ 752n {vdd} 752.1n {0.5*vdd} 800n {0.5*vdd} 800.1n 0 874n 0 874.1n {0.5*vdd} 922n {0.5*vdd}
+ 922.1n {vdd} 1020n {vdd} 1020.1n {0.5*vdd} 1068n {0.5*vdd} 1068.1n 0)
RT vts vtune 100

* cores, ring and inductors
* the cores are enabled throughout, so no start kick
XARRAY p0 p1 p2 p3 n0 n1 n2 n3 tail tail tail tail vdd vdd vdd vdd
+ b2 b1 b0 b2 b1 b0 b2 b1 b0 b2 b1 b0
+ g01 g12 g23 g30 vtune vg 0 vdd 0 ciera_array
XL0 p0 n0 vtank ciera_ind
XL1 p1 n1 vtank ciera_ind
XL2 p2 n2 vtank ciera_ind
XL3 p3 n3 vtank ciera_ind

* loads outside the array, as in ciera_top: the runs to the inductors and the buffer, and the
* buffer's and dummies' input pairs, biased from the same tail line
CWP0 p0 0 60f
CWN0 n0 0 60f
CWP1 p1 0 60f
CWN1 n1 0 60f
CWP2 p2 0 60f
CWN2 n2 0 60f
CWP3 p3 0 60f
CWN3 n3 0 60f

XBUF p0 n0 lop lon p1 n1 p2 n2 p3 n3 tail tail tail tail vdd 0 ciera_buf
XLOAD lop lon vdd 0 div2_load

* start-up noise
XNP0 p0 0 tank_noise
XNN0 n0 0 tank_noise
XNP1 p1 0 tank_noise
XNN1 n1 0 tank_noise
XNP2 p2 0 tank_noise
XNN2 n2 0 tank_noise
XNP3 p3 0 tank_noise
XNN3 n3 0 tank_noise

.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vts) v(b0s) v(b1s) v(b2s)

* A 10 ps step ceiling reads every code 0.1 % low against 5 ps (band top 2.5285 against
* 2.5318 GHz at ss_hot, bottom 2.2873 against 2.2893 GHz at ff_hot), for 40 % less time.
* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
tran 2p 1100n 0 10p
set filetype=binary
write tuning.raw v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vts) v(b0s) v(b1s) v(b2s)
.endc

.end
