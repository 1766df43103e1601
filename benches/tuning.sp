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

* Schedule: 30 ns of start-up, then each code in turn, counting up from 0. VTUNE runs up
* through 0, 1/2 and 1 of VDD on even codes and back down on odd ones. A code's first point
* lasts 40 ns: the bank logic, the bank plates and the varactor gates settle through their
* bias resistors (4e-4 from the final frequency 30 ns and 2e-4 from it 36 ns after code 3
* went to 4, extracted array at ss_hot). After a VTUNE step the varactor gates, kicked through the varactors,
* return through 4.5 kohm with about 20 ns, longest as the varactors turn on from 1/2 to 1
* of VDD: that point lasts 56 ns and the others 32 ns. At 12 ns a point read the flat end
* 3e-4 the wrong way, so there are three points a code, not five. The measurement finds the
* plateaus from these source nodes.
VB0 b0s 0 pwl(0 0 158n 0 158.1n {vdd} 262n {vdd} 262.1n 0 390n 0 390.1n {vdd} 494n {vdd}
+ 494.1n 0 622n 0 622.1n {vdd} 726n {vdd} 726.1n 0 854n 0 854.1n {vdd})
VB1 b1s 0 pwl(0 0 262n 0 262.1n {vdd} 494n {vdd} 494.1n 0 726n 0 726.1n {vdd})
VB2 b2s 0 pwl(0 0 494n 0 494.1n {vdd})
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k

VT vts 0 pwl(0 0 70n 0 70.1n {0.5*vdd} 102n {0.5*vdd} 102.1n {vdd} 198n {vdd} 198.1n {0.5*vdd}
+ 230n {0.5*vdd} 230.1n 0 302n 0 302.1n {0.5*vdd} 334n {0.5*vdd} 334.1n {vdd} 430n {vdd}
+ 430.1n {0.5*vdd} 462n {0.5*vdd} 462.1n 0 534n 0 534.1n {0.5*vdd} 566n {0.5*vdd} 566.1n {vdd}
+ 662n {vdd} 662.1n {0.5*vdd} 694n {0.5*vdd} 694.1n 0 766n 0 766.1n {0.5*vdd} 798n {0.5*vdd}
+ 798.1n {vdd} 894n {vdd} 894.1n {0.5*vdd} 926n {0.5*vdd} 926.1n 0)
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
tran 2p 958n 0 10p
set filetype=binary
write tuning.raw v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vts) v(b0s) v(b1s) v(b2s)
.endc

.end
