CIERA rcouple: time-variant coupling resistance against a resistor-calibrated phase pull

.include "benches/lib/iref_source.sp"
.include "benches/lib/tank_noise.sp"

* Core a runs at a higher bank code than core b, so b is the faster core and leads. The switch
* gates sit at VDD, so R_eq moves by about five times over the corners. The detuning follows
* VDD and VTANK so that the locked phase stays near 10 degrees, where both R_eq and the pull
* are small-signal in the phase difference: codes 7 and 0 at ff_hot, 5 and 1 at tt, 4 and 3 at
* ss_cold, 5 and 3 at ss_hot.
.param corner_ff={vdd > 1.9} corner_tt={vdd > 1.7 && vdd <= 1.9}
.param corner_ss_cold={vdd <= 1.7 && vtank > 1.0}
.param code_a={corner_ff ? 7 : corner_tt ? 5 : corner_ss_cold ? 4 : 5}
.param code_b={corner_ff ? 0 : corner_tt ? 1 : corner_ss_cold ? 3 : 3}

* calibration resistors
* Expected pull resistance at each corner. The three pairs sit at 0.6, 1 and 1.6 times it, so
* the switch pair's phase falls well inside their range (about 6 to 16 degrees).
.param r_expected={corner_ff ? 26 : corner_tt ? 40 : corner_ss_cold ? 150 : 90}

* supplies
VDD VDD 0 {vdd}
VTANK VTANK 0 {vtank}

* tail bias
* one kit reference and 1:100 diode for each core, so that no core's tail line couples to another's
XIA IBA VDD 0 iref_source
XDA IBA IBA 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIB IBB VDD 0 iref_source
XDB IBB IBB 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIFA IBFA VDD 0 iref_source
XDFA IBFA IBFA 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIFB IBFB VDD 0 iref_source
XDFB IBFB IBFB 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* varactor gate bias at VDD/3 and VTUNE at mid range
XRG1 VDD VG 0 sky130_fd_pr__res_high_po w=1.41 l=40
XRG2 VG 0 0 sky130_fd_pr__res_high_po w=1.41 l=20
XRT1 VDD VTUNE 0 sky130_fd_pr__res_high_po w=1.41 l=40
XRT2 VTUNE 0 0 sky130_fd_pr__res_high_po w=1.41 l=40

* bank codes, tied through 10 kohm
RA2 BA2 0 r={floor(code_a/4) == 1 ? 1e12 : 10k}
RA2U BA2 VDD r={floor(code_a/4) == 1 ? 10k : 1e12}
RA1 BA1 0 r={floor(code_a/2)-2*floor(code_a/4) == 1 ? 1e12 : 10k}
RA1U BA1 VDD r={floor(code_a/2)-2*floor(code_a/4) == 1 ? 10k : 1e12}
RA0 BA0 0 r={code_a-2*floor(code_a/2) == 1 ? 1e12 : 10k}
RA0U BA0 VDD r={code_a-2*floor(code_a/2) == 1 ? 10k : 1e12}
RB2 BB2 0 r={floor(code_b/4) == 1 ? 1e12 : 10k}
RB2U BB2 VDD r={floor(code_b/4) == 1 ? 10k : 1e12}
RB1 BB1 0 r={floor(code_b/2)-2*floor(code_b/4) == 1 ? 1e12 : 10k}
RB1U BB1 VDD r={floor(code_b/2)-2*floor(code_b/4) == 1 ? 10k : 1e12}
RB0 BB0 0 r={code_b-2*floor(code_b/2) == 1 ? 1e12 : 10k}
RB0U BB0 VDD r={code_b-2*floor(code_b/2) == 1 ? 10k : 1e12}

* the detuned pair, coupled by link 0-1
XCA PA NA IBA BA2 BA1 BA0 VTUNE VG VDD 0 VDD 0 ciera_core
XCB PB NB IBB BB2 BB1 BB0 VTUNE VG VDD 0 VDD 0 ciera_core
XLA PA NA VTANK ciera_ind
XLB PB NB VTANK ciera_ind

* the same cores running alone, for their free-running frequencies
* They sit on the ring's open links 1-2, 2-3 and 3-0, so that every core carries two links as in
* the array. Their gate lines are grounded, so no channel couples them.
XFA PFA NFA IBFA BA2 BA1 BA0 VTUNE VG VDD 0 VDD 0 ciera_core
XFB PFB NFB IBFB BB2 BB1 BB0 VTUNE VG VDD 0 VDD 0 ciera_core
XLFA PFA NFA VTANK ciera_ind
XLFB PFB NFB VTANK ciera_ind

* ring: cores a, b, free b, free a as cores 0 to 3
XRING PA PB PFB PFA NA NB NFB NFA G01 G12 G23 G30 0 ciera_ring

* gate line drivers, as in the macro
XG01 VDD 0 0 VDD VDD G01 sky130_fd_sc_hd__buf_16
XG12 0 0 0 VDD VDD G12 sky130_fd_sc_hd__buf_16
XG23 0 0 0 VDD VDD G23 sky130_fd_sc_hd__buf_16
XG30 0 0 0 VDD VDD G30 sky130_fd_sc_hd__buf_16

* wire loads
* 60 fF on each tank node for the runs outside the array, and 570 fF for the drawn array's own
* wiring and link ends: the schematic array with 630 fF a tank node runs at 2.440 GHz on the array
* bench at tt, its extraction with 60 fF at 2.439 GHz (both before the bank's plate pull-downs)
CWPA PA 0 630f
CWNA NA 0 630f
CWPB PB 0 630f
CWNB NB 0 630f
CWPFA PFA 0 630f
CWNFA NFA 0 630f
CWPFB PFB 0 630f
CWNFB NFB 0 630f

* tank noise
XNPA PA 0 tank_noise
XNNA NA 0 tank_noise
XNPB PB 0 tank_noise
XNNB NB 0 tank_noise
XNPFA PFA 0 tank_noise
XNNFA NFA 0 tank_noise
XNPFB PFB 0 tank_noise
XNNFB NFB 0 tank_noise

* calibration pair
* The same two cores at the same codes, loaded like the switch pair, but coupled by plain
* resistors between like nodes. These are bench references of exact value, not kit devices.
* Each core's two links are open and end on VTANK. An open link's gate line is AC ground
* through its decoupling, so the gate pins are grounded without a driver.
.subckt pull_pair PA NA PB NB BA2 BA1 BA0 BB2 BB1 BB0 VTUNE VG VDD VTANK VSS r=50
XIA IBA VDD VSS iref_source
XDA IBA IBA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIB IBB VDD VSS iref_source
XDB IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCA PA NA IBA BA2 BA1 BA0 VTUNE VG VDD VSS VDD VSS ciera_core
XCB PB NB IBB BB2 BB1 BB0 VTUNE VG VDD VSS VDD VSS ciera_core
XLA PA NA VTANK ciera_ind
XLB PB NB VTANK ciera_ind
XRING PA PB VTANK VTANK NA NB VTANK VTANK VSS VSS VSS VSS VSS ciera_ring
CWPA PA VSS 630f
CWNA NA VSS 630f
CWPB PB VSS 630f
CWNB NB VSS 630f
XNPA PA VSS tank_noise
XNNA NA VSS tank_noise
XNPB PB VSS tank_noise
XNNB NB VSS tank_noise
RCP PA PB {r}
RCN NA NB {r}
.ends pull_pair

XCAL1 PA1 NA1 PB1 NB1 BA2 BA1 BA0 BB2 BB1 BB0 VTUNE VG VDD VTANK 0 pull_pair r={0.6*r_expected}
XCAL2 PA2 NA2 PB2 NB2 BA2 BA1 BA0 BB2 BB1 BB0 VTUNE VG VDD VTANK 0 pull_pair r={r_expected}
XCAL3 PA3 NA3 PB3 NB3 BA2 BA1 BA0 BB2 BB1 BB0 VTUNE VG VDD VTANK 0 pull_pair r={1.6*r_expected}

* conductance table
* A second ring, idle, with its link 0-1 driven like the first: its P switch is the same kit device
* at the same gate level. SWC sweeps both terminals together, 1 mV apart.
XREF SWD SWS SWC SWC SWC SWC SWC SWC GR01 0 0 0 0 ciera_ring
XGR01 VDD 0 0 VDD VDD GR01 sky130_fd_sc_hd__buf_16
VSWC SWC 0 1
VSWD SWD SWC 0.5m
VSWS SWC SWS 0.5m

* KLU solves these transients to the same figures as ngspice's default Sparse solver, in a
* quarter less CPU time (wake-up at tt, both solvers). It is kept out of .noise decks.
.option klu

.control
set num_threads=1
set filetype=binary

save v(pa) v(na) v(pb) v(nb) v(pfa) v(nfa) v(pfb) v(nfb)
+ v(pa1) v(na1) v(pb1) v(nb1) v(pa2) v(na2) v(pb2) v(nb2) v(pa3) v(na3) v(pb3) v(nb3)
* Every pair has locked and settled by 20 ns at ss_cold. A 10 ps step ceiling reads reff and
* the calibrated pull within 0.3 % of a 5 ps one at every corner, in 0.7 of the CPU time.
tran 5p 30n 0 10p
write rcouple_tran.raw v(pa) v(na) v(pb) v(nb) v(pfa) v(nfa) v(pfb) v(nfb)
+ v(pa1) v(na1) v(pb1) v(nb1) v(pa2) v(na2) v(pb2) v(nb2) v(pa3) v(na3) v(pb3) v(nb3)

* calibration resistances, read back from the devices
setplot new
let resistance = vector(3)
let resistance[0] = @r.xcal1.rcp[resistance]
let resistance[1] = @r.xcal2.rcp[resistance]
let resistance[2] = @r.xcal3.rcp[resistance]
write rcouple_cal.raw resistance

save v(swc) i(vswd) i(vsws)
dc VSWC 0 2 0.01
write rcouple_dc.raw v(swc) i(vswd) i(vsws)
.endc

.end
