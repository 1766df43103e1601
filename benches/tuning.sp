CIERA tuning: four coupled cores, every bank code at five VTUNE points

.include ip/ciera_array.sp
.include benches/lib/iref_source.sp
.include benches/lib/tank_noise.sp
.include benches/lib/div2_load.sp

* supplies
VDD vdd 0 {vdd}
VTK vtank 0 {vtank}

* tail bias, 50 uA into one 5/0.5 diode that drives all four tail lines
XREF tail vdd 0 iref_source
XD tail tail 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* varactor gate bias, VDD/3 from equal poly resistors
XRG1 vdd vgm 0 sky130_fd_pr__res_high_po_0p35 l=10
XRG2 vgm vg 0 sky130_fd_pr__res_high_po_0p35 l=10
XRG3 vg 0 0 sky130_fd_pr__res_high_po_0p35 l=10

* every link on, gate lines through 300 ohm
XRL01 vdd g01 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRL12 vdd g12 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRL23 vdd g23 0 sky130_fd_pr__res_high_po w=5.73 l=4
XRL30 vdd g30 0 sky130_fd_pr__res_high_po w=5.73 l=4

* Schedule: 30 ns of start-up, then each code for 78 ns, counting up from 0. A code's
* first VTUNE point lasts 30 ns and the other four 12 ns, because the bank logic, the
* bank plates and the varactor gates settle through their bias resistors. VTUNE runs up
* through 0, 1/4, 1/2, 3/4 and 1 of VDD on even codes and back down on odd ones. The
* measurement finds the plateaus from these source nodes.
VB0 b0s 0 pulse(0 {vdd} 108n 100p 100p 77.9n 156n)
VB1 b1s 0 pulse(0 {vdd} 186n 100p 100p 155.9n 312n)
VB2 b2s 0 pulse(0 {vdd} 342n 100p 100p 311.9n 624n)
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k

VT vts 0 pwl(0 0 60n 0 60.1n {0.25*vdd} 72n {0.25*vdd} 72.1n {0.5*vdd} 84n {0.5*vdd} 84.1n
+ {0.75*vdd} 96n {0.75*vdd} 96.1n {vdd} 138n {vdd} 138.1n {0.75*vdd} 150n {0.75*vdd} 150.1n
+ {0.5*vdd} 162n {0.5*vdd} 162.1n {0.25*vdd} 174n {0.25*vdd} 174.1n 0 216n 0 216.1n {0.25*vdd} 228n
+ {0.25*vdd} 228.1n {0.5*vdd} 240n {0.5*vdd} 240.1n {0.75*vdd} 252n {0.75*vdd} 252.1n {vdd} 294n
+ {vdd} 294.1n {0.75*vdd} 306n {0.75*vdd} 306.1n {0.5*vdd} 318n {0.5*vdd} 318.1n {0.25*vdd} 330n
+ {0.25*vdd} 330.1n 0 372n 0 372.1n {0.25*vdd} 384n {0.25*vdd} 384.1n {0.5*vdd} 396n {0.5*vdd}
+ 396.1n {0.75*vdd} 408n {0.75*vdd} 408.1n {vdd} 450n {vdd} 450.1n {0.75*vdd} 462n {0.75*vdd}
+ 462.1n {0.5*vdd} 474n {0.5*vdd} 474.1n {0.25*vdd} 486n {0.25*vdd} 486.1n 0 528n 0 528.1n
+ {0.25*vdd} 540n {0.25*vdd} 540.1n {0.5*vdd} 552n {0.5*vdd} 552.1n {0.75*vdd} 564n {0.75*vdd}
+ 564.1n {vdd} 606n {vdd} 606.1n {0.75*vdd} 618n {0.75*vdd} 618.1n {0.5*vdd} 630n {0.5*vdd} 630.1n
+ {0.25*vdd} 642n {0.25*vdd} 642.1n 0)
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
* the ring's link ends, 40 fF at each end, until the benches run the array's extraction
CLP01A p0 0 40f
CLP01B p1 0 40f
CLN01A n0 0 40f
CLN01B n1 0 40f
CLP12A p1 0 40f
CLP12B p2 0 40f
CLN12A n1 0 40f
CLN12B n2 0 40f
CLP23A p2 0 40f
CLP23B p3 0 40f
CLN23A n2 0 40f
CLN23B n3 0 40f
CLP30A p3 0 40f
CLP30B p0 0 40f
CLN30A n3 0 40f
CLN30B n0 0 40f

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

.control
set num_threads=1
tran 2p 654n 0 5p
set filetype=binary
write tuning.raw v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vts) v(b0s) v(b1s) v(b2s)
.endc

.end
