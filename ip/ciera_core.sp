* ciera_core: NMOS cross-coupled LC core with capacitor bank and varactor
.subckt ciera_core P N TAIL B2 B1 B0 VTUNE VG CEN SLEEP VDD VSS

* cross-coupled pair
* 240/0.15: loop gain above 4 at ss_hot, and a V_GS low enough to keep the
* tail in saturation at VTANK = 0.95 V
* Fingers of 2.5 um: each is contacted at one end only, and the short finger keeps its gate
* resistance near 420 ohm, poly and contact, about 3 % of its gate's reactance at the carrier.
XM1 P N S VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=96 ad=34.8 as=35.53 pd=267.8 ps=273.4
XM2 N P S VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=96 ad=34.8 as=35.53 pd=267.8 ps=273.4

* tail
* 500/0.5: 100 times the bias diode, 5 mA
XMT S TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6

* fixed tank capacitance
* one 24.5 um wide unit a side, its length trimmed for the drawn array's band centre
XCFP0 P VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.7
XCFN0 N VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.7

* Bank plate bias. A bit that is on has its plates at VSS and its switch gate near VDD.
* A bit that is off has its plates at VG, so the full tank swing on a plate stays above
* VSS (no forward-biased junction, switch held off) and below 1.3 V. VG is grounded in
* power-down and nothing else feeds the plates, so the bank draws no static current
* whatever code its pins hold.
* The plates of a bit that is on dip about 30 mV below VSS at 2*f0 (tank common mode),
* so the switch gate is fed through a series resistor and bled to VSS while VG is up.
* This sets it about 0.2 V below VDD at ff_hot, which keeps gate to plate under 1.98 V.

* Bank logic supply and varactor well. Each sits 50 to 100 mV below VDD while the macro is
* awake, held there by a bleeder, so that no node which picks up the tank's ripple rests at VDD
* while VDD is 1.98 V. In power-down the bleeders are off and both sit at VDD.
* The bleeders turn on as PD falls, a clock period before VG rises. The varactor gates follow
* VG, and their rise kicked a well that still sat at VDD to 2.10 V at ff_hot.
* Each bleeder is a PMOS to VSS below its resistor, so that the edge that turns it on pulls its
* node down. An NMOS there lifted its drain above VDD.
* 2 kohm feed and 31 kohm bleeder, about 30 uA; 0.46 pF holds VDDL still
XRDL VDD VDDL VSS sky130_fd_pr__res_high_po_0p35 l=2
XRDB VDDL KL VSS sky130_fd_pr__res_high_po_0p35 l=30
XBLL VSS SLEEP KL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDL VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 1.5 kohm feed and 16 kohm bleeder settle the well in about 3 ns with its 2 pF
* The feed is 0.51 um long, because at the kit's 0.5 um the generator draws a 0.34 um body, under
* the 0.35 um poly resistor width that Magic's rules check (P+ poly.1a).
XRDW VDD VDDW VSS sky130_fd_pr__res_high_po_0p35 l=0.51
XRWB VDDW KW VSS sky130_fd_pr__res_high_po_0p35 l=15
XBLW VSS SLEEP KW VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 pF, ten times the varactors' gate to well capacitance, keeps the gates' rise to VG under
* the bleeder's drop
* two 22.63 um units, because the kit's generator draws a MIM up to 30 um a side
XCDW0 VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
XCDW1 VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63

* bit 0
* 8.35 um unit: about 2% step near 2.44 GHz
XC0P0 P PA0 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC0N0 N NA0 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
* 40/0.15 per unit, so every bit has the same Q when on. At 20/0.15 per unit the drawn
* switches' diffusion contacts (185 ohm each) and channel set a tank Q of 7.7 at code 4 with the
* resistance extracted; the wider switch costs off capacitance at code 0, which the fixed MIM's
* trim takes back.
XS0 PA0 G0 NA0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 20 kohm: loads the off-state plate by under 1% of R_p
XRP0 PA0 BIAS0 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRN0 NA0 BIAS0 VSS sky130_fd_pr__res_high_po_0p35 l=20
* Plate pull-downs, about 2 kohm once the bit is on. Through the 20 kohm resistors alone
* the plates of a bit that turned on took over 60 ns to fall from VG, and the switch ran
* weak until they had: 40 ns after code 3 went to 4 at ss_hot the frequency was still
* 1.2e-3 (schematic) and 5e-3 (extracted) from its final value. Off, their gates sit at
* VSS and the plates above it.
XPP0 PA0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN0 NA0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, DC only
XPD0 BIAS0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPV0 BIAS0 BL0 VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.1 pF: keeps the plates' ripple off the bias switches
XCB0 BIAS0 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* The pin's inverter drives only gates, so the pin stays quiet. Long channels for low
* leakage in power-down. 1.68 and 4 um: the drawn wiring on BN and BB made the half-size
* pair take 16 ns to start a code change at ss_hot.
XIN0 BN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIP0 BN0 B0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJN0 BB0 BN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XJP0 BB0 BN0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN0 BL0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP0 BL0 BB0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.3 and 0.1 pF: keep the switch gate's ripple off the pin
XCN0 BN0 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCL0 BB0 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 9 kohm series and 62 kohm bleeder: gate about 0.2 V below VDD at ff_hot
XRG0 BB0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=8
XRB0 G0 K0 VSS sky130_fd_pr__res_high_po_0p35 l=60
XBL0 K0 VG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
* 2 units
XC1P0 P PA1 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC1P1 P PA1 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC1N0 N NA1 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC1N1 N NA1 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XS1 PA1 G1 NA1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XRP1 PA1 BIAS1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRN1 NA1 BIAS1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XPP1 PA1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN1 NA1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 BIAS1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPV1 BIAS1 BL1 VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1 BIAS1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XIN1 BN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIP1 BN1 B1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJN1 BB1 BN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XJP1 BB1 BN1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN1 BL1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP1 BL1 BB1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN1 BN1 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCL1 BB1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRG1 BB1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=8
XRB1 G1 K1 VSS sky130_fd_pr__res_high_po_0p35 l=60
XBL1 K1 VG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
* 4 units
XC2P0 P PA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2P1 P PA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2P2 P PA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2P3 P PA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2N0 N NA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2N1 N NA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2N2 N NA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XC2N3 N NA2 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35
XS2 PA2 G2 NA2 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XRP2 PA2 BIAS2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRN2 NA2 BIAS2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XPP2 PA2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN2 NA2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 BIAS2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPV2 BIAS2 BL2 VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2 BIAS2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XIN2 BN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIP2 BN2 B2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJN2 BB2 BN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XJP2 BB2 BN2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN2 BL2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP2 BL2 BB2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN2 BN2 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCL2 BB2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRG2 BB2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=8
XRB2 G2 K2 VSS sky130_fd_pr__res_high_po_0p35 l=60
XBL2 K2 VG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Varactor. The well sits on VDDW (VDD less its bleeder drop), not on VTUNE, so that the
* gate can never accumulate and the frequency falls monotonically as VTUNE rises. The
* MIM coupling lets the gate sit at VG (about VDD/3), which keeps the gate above VSS under
* the full swing and puts the inversion step inside the VTUNE range.
* 3 x 24.5 um a side: 3.65 pF, over five times the varactor's largest (0.67 pF)
XCCP0 P VP sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCCP1 P VP sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCCP2 P VP sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCCN0 N VN sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCCN1 N VN sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCCN2 N VN sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* 170/0.5: large-signal span 1.4 bank steps at ss_cold; the long channel raises Cmax/Cmin
XVP VTUNE VP VTUNE VDDW sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
XVN VTUNE VN VTUNE VDDW sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
* 5.5 kohm: gate settles in about 20 ns, loss about 2% of R_p
XRVP VP VG VSS sky130_fd_pr__res_high_po_0p35 l=4.5
XRVN VN VG VSS sky130_fd_pr__res_high_po_0p35 l=4.5

* Varactor gate hold. Behind 5.5 kohm the gates would still be charging when the tank
* reaches full swing, and gate to well would pass 1.98 V. While the core is off, HOLD ties
* them to VG, which the bias block settles before CEN rises.
XHN HOLD CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHP HOLD CEN VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10/0.15: about 100 ohm, 0.4 ns against the gate's 4.3 pF; off under the running swing
XBVP VP HOLD VG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XBVN VN HOLD VG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Start kick. Every core is kicked the same way by its own enable edge, about 10 mV on P,
* so the cores start in phase instead of from their own noise. The cap from N to VSS
* keeps the two sides' loads equal.
* The kick is driven from VDDL, low while the core runs. On CEN itself the tank's ripple lifted
* the line 70 mV above VDD at ff_hot.
XKBN KICKB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBP KICKB HOLD VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/0.15: about 200 ohm, so the kick cap's ripple stays near 30 mV
XKDN KICK KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKDP KICK KICKB VDDL VDDL sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XKICK KICK P sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XKBAL N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends ciera_core
