CIERA array: four cores on the ring of the drawn array, mid code and VTUNE

.include ip/ciera_array.sp
.include benches/lib/iref_source.sp
.include benches/lib/tank_noise.sp

* supplies
VDD vdd 0 {vdd}
VTK vtank 0 {vtank}

* tail bias, ten kit references into a 50/0.5 diode that drives all four tail lines, as in the
* tuning bench. Behind one 5/0.5 diode at 50 uA the tail line settled with about 20 ns, and the
* cores' amplitude at tt fell 7 % from 5 to 40 ns; this line settles in a few ns, so a shorter
* run reads the steady state.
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

* varactor gate bias, VDD/3 from equal poly resistors
XRG1 vdd vgm 0 sky130_fd_pr__res_high_po_0p35 l=10
XRG2 vgm vg 0 sky130_fd_pr__res_high_po_0p35 l=10
XRG3 vg 0 0 sky130_fd_pr__res_high_po_0p35 l=10

* every link on, gate lines through 300 ohm
XRL01 vdd g01 0 sky130_fd_pr__res_high_po_5p73 l=4
XRL12 vdd g12 0 sky130_fd_pr__res_high_po_5p73 l=4
XRL23 vdd g23 0 sky130_fd_pr__res_high_po_5p73 l=4
XRL30 vdd g30 0 sky130_fd_pr__res_high_po_5p73 l=4

* bank code 4 on every core, VTUNE at mid range
XRT1 vdd vtune 0 sky130_fd_pr__res_high_po_0p35 l=10
XRT2 vtune 0 0 sky130_fd_pr__res_high_po_0p35 l=10

* Cores awake throughout and enabled together at 1 ns, so that each gets its own kick as in the
* macro. From the bench's noise alone at ss_cold, the cores ran up to 150 deg apart for 20 ns and
* were still 4 deg apart over the last 10 ns of a 40 ns run. With the kick (the tails are on from
* the start, so the noise has begun each core by 1 ns) they were 173 deg apart at 2.5 ns, within
* 1.4 deg at 20 ns and 0.5 deg at 22.5 ns.
VCEN cen 0 pwl(0 0 1n 0 1.1n {vdd})
XARRAY p0 p1 p2 p3 n0 n1 n2 n3 tail tail tail tail cen cen cen cen
+ vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0
+ g01 g12 g23 g30 vtune vg 0 vdd 0 ciera_array
XL0 p0 n0 vtank ciera_ind
XL1 p1 n1 vtank ciera_ind
XL2 p2 n2 vtank ciera_ind
XL3 p3 n3 vtank ciera_ind

* runs outside the array to the inductors and the buffer
CWP0 p0 0 60f
CWN0 n0 0 60f
CWP1 p1 0 60f
CWN1 n1 0 60f
CWP2 p2 0 60f
CWN2 n2 0 60f
CWP3 p3 0 60f
CWN3 n3 0 60f

* start-up noise
XNP0 p0 0 tank_noise
XNN0 n0 0 tank_noise
XNP1 p1 0 tank_noise
XNN1 n1 0 tank_noise
XNP2 p2 0 tank_noise
XNN2 n2 0 tank_noise
XNP3 p3 0 tank_noise
XNN3 n3 0 tank_noise

.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)

* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
* 32 ns, of which the last 10 ns are measured. A 20 ps step ceiling: at tt it read 2.4758 GHz
* against 2.4882 GHz at 10 ps (0.5 % low), the same four cores locked and the amplitude within
* 0.02 %, in 6.9 against 10.9 minutes of a run with its extraction.
tran 5p 32n 0 20p
set filetype=binary
write array.raw v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
.endc

.end
