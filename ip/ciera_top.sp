* CIERA macro: four coupled LC cores with bias, output buffer and wake-up sequencer
.subckt ciera_top VDD VTANK VSS IREF PD CORES1 CORES0 BANK2 BANK1 BANK0 VTUNE CLK READY LOP LON

* power-down copy for the bias block and the cores' bleeders
* The bleeders' nodes fall with SLEEP and pulled a bare buf_2 13 mV below VSS, and a buf_8 bumped
* it 80 mV above VDD as it began to fall. The load cap damps both.
XSLEEP PD VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__buf_2
XCSLEEP SLEEP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* sequencer, kit cells
XSEQ CLK PD CORES1 CORES0 BIASEN PRE CEN3 CEN2 CEN1 CEN0 RE3 RE2 RE1 RE0 BEN READY VDD VSS ciera_seq

* ring gate drivers
* buf_16: the gate line's bleeder and its 5 pF decoupling need about 250 ohm of drive
XGD01 RE0 VSS VSS VDD VDD G01 sky130_fd_sc_hd__buf_16
XGD12 RE1 VSS VSS VDD VDD G12 sky130_fd_sc_hd__buf_16
XGD23 RE2 VSS VSS VDD VDD G23 sky130_fd_sc_hd__buf_16
XGD30 RE3 VSS VSS VDD VDD G30 sky130_fd_sc_hd__buf_16

* bias and precharge
XBIAS IREF SLEEP READY BIASEN PRE CEN0 CEN1 CEN2 CEN3 BEN TAIL0 TAIL1 TAIL2 TAIL3 IBUF IDUM1 IDUM2 IDUM3 VG
+ VDD VSS
+ ciera_bias

* cores and ring
* every core takes the common bank code
XARRAY P0 P1 P2 P3 N0 N1 N2 N3 TAIL0 TAIL1 TAIL2 TAIL3 CEN0 CEN1 CEN2 CEN3
+ BANK2 BANK1 BANK0 BANK2 BANK1 BANK0 BANK2 BANK1 BANK0 BANK2 BANK1 BANK0
+ G01 G12 G23 G30 VTUNE VG SLEEP VDD VSS ciera_array

* inductors, outside the drawn core
XL0 P0 N0 VTANK ciera_ind
XL1 P1 N1 VTANK ciera_ind
XL2 P2 N2 VTANK ciera_ind
XL3 P3 N3 VTANK ciera_ind

* output buffer on core 0, dummies on cores 1 to 3
XBUF P0 N0 LOP LON P1 N1 P2 N2 P3 N3 IBUF IDUM1 IDUM2 IDUM3 VDD VSS ciera_buf

* Estimated loads of the runs outside the array: tank nodes to the inductors, the buffer and
* the dummy pairs, tail lines from the bias block, ring gate lines from their drivers
CWP0 P0 VSS 60f
CWN0 N0 VSS 60f
CWP1 P1 VSS 60f
CWN1 N1 VSS 60f
CWP2 P2 VSS 60f
CWN2 N2 VSS 60f
CWP3 P3 VSS 60f
CWN3 N3 VSS 60f
CWT0 TAIL0 VSS 20f
CWT1 TAIL1 VSS 20f
CWT2 TAIL2 VSS 20f
CWT3 TAIL3 VSS 20f
CWG01 G01 VSS 20f
CWG12 G12 VSS 20f
CWG23 G23 VSS 20f
CWG30 G30 VSS 20f

.ends ciera_top
