CIERA tank Q: differential impedance of the four tanks of the array, pairs off, code 4, mid VTUNE

.include ip/ciera_array.sp

* supplies
VDD vdd 0 {vdd}
VTK vtank 0 {vtank}

* varactor gate bias, VDD/3 from equal poly resistors
XRG1 vdd vgm 0 sky130_fd_pr__res_high_po_0p35 l=10
XRG2 vgm vg 0 sky130_fd_pr__res_high_po_0p35 l=10
XRG3 vg 0 0 sky130_fd_pr__res_high_po_0p35 l=10

* every link on, gate lines through 300 ohm
XRL01 vdd g01 0 sky130_fd_pr__res_high_po_5p73 l=4
XRL12 vdd g12 0 sky130_fd_pr__res_high_po_5p73 l=4
XRL23 vdd g23 0 sky130_fd_pr__res_high_po_5p73 l=4
XRL30 vdd g30 0 sky130_fd_pr__res_high_po_5p73 l=4

* VTUNE at mid range
XRT1 vdd vtune 0 sky130_fd_pr__res_high_po_0p35 l=10
XRT2 vtune 0 0 sky130_fd_pr__res_high_po_0p35 l=10

* Tail lines grounded, so the pairs carry no current and only load the tanks. Cores enabled
* and awake, bank code 4 on every core.
XARRAY p0 p1 p2 p3 n0 n1 n2 n3 0 0 0 0 vdd vdd vdd vdd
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

* 1 A probes, the same on every core, so the links carry no current
IAC0 n0 p0 dc 0 ac 1
IAC1 n1 p1 dc 0 ac 1
IAC2 n2 p2 dc 0 ac 1
IAC3 n3 p3 dc 0 ac 1

* On the resistance extraction KLU gives the impedance of the default Sparse solver within 2e-6,
* in a ninth of its CPU time (108 against 1016 s at tt).
.option klu

* The raw reader takes real data only, so the impedances are copied as real and imaginary
* parts into a real plot before they are written.
.control
set num_threads=1
op
* 2 MHz steps from 2 to 3 GHz: f0 lies at 2.41 to 2.56 GHz over the corners, and a Q of 8 is
* about 0.3 GHz wide at -3 dB.
ac lin 501 2g 3g
let z0_re = real(v(p0)-v(n0))
let z0_im = imag(v(p0)-v(n0))
let z1_re = real(v(p1)-v(n1))
let z1_im = imag(v(p1)-v(n1))
let z2_re = real(v(p2)-v(n2))
let z2_im = imag(v(p2)-v(n2))
let z3_re = real(v(p3)-v(n3))
let z3_im = imag(v(p3)-v(n3))
let hz = real(frequency)
set acplot = $curplot
setplot new
let hz = {$acplot}.hz
let z0_re = {$acplot}.z0_re
let z0_im = {$acplot}.z0_im
let z1_re = {$acplot}.z1_re
let z1_im = {$acplot}.z1_im
let z2_re = {$acplot}.z2_re
let z2_im = {$acplot}.z2_im
let z3_re = {$acplot}.z3_re
let z3_im = {$acplot}.z3_im
set filetype=binary
write tankq.raw hz z0_re z0_im z1_re z1_im z2_re z2_im z3_re z3_im
.endc

.end
