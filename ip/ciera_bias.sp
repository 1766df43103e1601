* CIERA tail mirror, precharge and bias enables
.subckt ciera_bias IREF SLEEP READY BIASEN PRE CEN0 CEN1 CEN2 CEN3 BEN TAIL0 TAIL1 TAIL2 TAIL3 IBUF IDUM1 IDUM2 IDUM3 VG VDD VSS

* Enable inverters
Xbiasen_inv BIASEN VSS VSS VDD VDD BIASEN_B sky130_fd_sc_hd__inv_1
Xbiasen_late BIASEN_B VSS VSS VDD VDD BIASEN_LATE sky130_fd_sc_hd__inv_1
* PRE is buffered here because the line switches' gates (about 0.5 pF) couple the line's steps
* back into it, which lifted the sequencer's own PRE output 0.19 V above VDD.
Xpre_buf PRE VSS VSS VDD VDD PRE_D sky130_fd_sc_hd__buf_8
Xpre_inv PRE_D VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_8
Xben_inv BEN VSS VSS VDD VDD BEN_B sky130_fd_sc_hd__inv_1
Xcen0_inv CEN0 VSS VSS VDD VDD CEN0_B sky130_fd_sc_hd__inv_1
Xcen1_inv CEN1 VSS VSS VDD VDD CEN1_B sky130_fd_sc_hd__inv_1
Xcen2_inv CEN2 VSS VSS VDD VDD CEN2_B sky130_fd_sc_hd__inv_1
Xcen3_inv CEN3 VSS VSS VDD VDD CEN3_B sky130_fd_sc_hd__inv_1

* The precharge source follows PRE two gates late, so it is cut only after the line switch has
* opened. Otherwise the replica drains the line through the closing switch.
Xpre_late PRE_B VSS VSS VDD VDD PRE_LATE sky130_fd_sc_hd__inv_1
Xpre_late_inv PRE_LATE VSS VSS VDD VDD PRE_LATE_B sky130_fd_sc_hd__inv_1

* Reference input, opened in power-down
* The NMOS closes a gate later than the PMOS. Its gate overlap lifted the pin, held only by
* the outside current source, from VDD to 2.1 V at ff_hot; now the PMOS has already tied the
* pin to the diode when that edge arrives.
Xiso_n IREF BIASEN_LATE RIN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ lvt passes 0.85 V from a 1.62 V gate at ss_cold, long L for leakage
Xiso_p RIN BIASEN_B IREF VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ conducts while the pin is still high at wake-up
Xrin_pull RIN BIASEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The pin's 50 uA is multiplied by four before the mirror diode. The line holds about 8 pF of
* tail gates, and once PRE has fallen the diode alone corrects what the precharge left, with a
* time constant of that capacitance over the diode's gm. With a 5 um diode at 50 uA it was 35 to
* 50 ns at ss_cold, and two of eight mismatch samples there ran over 1000 ppm from their final
* frequency at READY. Four times the current at the same density is four times the gm, and the
* larger diode matches the precharge replica better.
Xin RIN RIN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one tail finger at 50 uA
Xup PU RIN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ four fingers, 200 uA
* 80/0.5: the pair takes 1.27 V at 200 uA at ss_cold and leaves the NMOS copy 0.35 V, in saturation.
* An svt 40/1 pair took 1.46 V of the 1.62 V supply and left the copy in triode. An lvt pair needs a
* switch in each leg against its leakage in power-down, and its drain voltages, 0.4 V apart at tt,
* raised the power there from 26.2 to 31.2 mW.
Xpud PU PU VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xpuo REF PU VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xpu_pull PU BIASEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the pair's gate at VDD in power-down
Xref_pull REF BIASEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror diode, 1/25 of a core tail, four of its fingers at 200 uA
Xdiode REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Precharge current, an NMOS copy of IREF into a PMOS mirror
* Every copy must see the drain voltage of the device it copies, or the replica's current moves
* with VDD. Unmatched, the line ran 17 % high in tail current at ff_hot and 7 % low at ss_cold.
* The PMOS mirror is cascoded at wide swing. The NMOS copy and the replica get cascodes at one
* density from a common bias, so they sit at one drain voltage whatever PB does.
Xcopy COPYN REF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ 1.5x the diode, 300 uA
Xcopy_cas COPY VCN COPYN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ same density as the replica's cascode
Xcopy_sw PB PRE_LATE COPY VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ small drop
Xpb_pull PB PRE_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdiode_sw PS1 PRE_LATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ same current density as the output switch
Xpdiode PA PB PS1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ lvt keeps PB light for a fast start
Xpcas_in PB PC PA VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xpout_sw PS2 PRE_LATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ svt, stacks the lvt output off in power-down
Xpout PO PB PS2 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18  $ 10x the PMOS diode, 3 mA
Xpcas RD PC PO VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98  $ same density as the input cascode

* PMOS cascode bias, a diode at the cascodes' density
Xcopyb COPYB REF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ the diode's size, 200 uA, so PC settles before CEN
Xcopyb_sw PC PRE_LATE COPYB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpcb_sw PS3 PRE_LATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpcb PC PC PS3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 200 uA; the size sets the mirror's drains, traded between ss_cold and ff_hot
Xpc_pull PC PRE_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica of the tail at the precharge current
Xreplica RDN RD VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98  $ 60x the mirror diode at 60x its current, so VGS matches
Xreplica_cas RD VCN RDN VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* NMOS cascode bias. A diode at ten times the cascodes' density puts the copy's and the
* replica's drains 0.15 to 0.35 V up, and the replica's cascode stays saturated under the line.
Xvcn_sw VCNT PRE_LATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcn_feed VCNT VCN VSS sky130_fd_pr__res_high_po_0p69 l=2.1  $ 1.5 kohm, about 0.5 mA into the diode
Xvcn_diode VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Line switch, an NMOS alone: the line never comes within 0.7 V of VDD.
* 200 um: about 10 ohm at ss_cold, so the starting cores' pull on the tail gates leaves the line
* within 1 mV of the replica. Without the dummy its channel charge and overlap dropped the line
* 10 mV as PRE fell, 7 % of tail current for the mirror to mend. A PMOS half pulled PRE_B 76 mV
* below VSS as CEN dropped the line.
Xpre_n RD PRE_D LINE VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* half-size dummy, takes back the switch's channel charge as PRE falls
Xpre_dummy LINE PRE_B LINE VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* Line held by the mirror diode outside precharge
Xhold_n REF PRE_B LINE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xhold_p LINE PRE_D REF VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xline_pull LINE BIASEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core tail gates
Xtail0_n LINE CEN0 TAIL0 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ tens of ohms against 2 to 5 pF
Xtail0_p TAIL0 CEN0_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail0_pull TAIL0 CEN0_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds an idle tail off against the core's swing
Xtail1_n LINE CEN1 TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail1_p TAIL1 CEN1_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail1_pull TAIL1 CEN1_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2_n LINE CEN2 TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail2_p TAIL2 CEN2_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail2_pull TAIL2 CEN2_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail3_n LINE CEN3 TAIL3 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail3_p TAIL3 CEN3_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xtail3_pull TAIL3 CEN3_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer tail
Xibuf_n LINE BEN IBUF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xibuf_p IBUF BEN_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xibuf_pull IBUF BEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Dummy tails
Xidum1_n LINE CEN1 IDUM1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xidum1_p IDUM1 CEN1_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xidum1_pull IDUM1 CEN1_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xidum2_n LINE CEN2 IDUM2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xidum2_p IDUM2 CEN2_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xidum2_pull IDUM2 CEN2_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xidum3_n LINE CEN3 IDUM3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xidum3_p IDUM3 CEN3_B LINE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xidum3_pull IDUM3 CEN3_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fast VG from power-down release to READY
* The line carries about 35 pF of held varactor gates, which must sit at VG when CEN releases
* them, and each gate then settles behind 5.5 kohm. A copy of the VG divider at 1/76 of its
* resistance drives the line from the fall of PD, two clock periods before CEN, until READY.
* Both dividers are three equal units of the same poly, and each hangs from VDD through a PMOS
* switch at the same current density, so that the two ratios agree at every corner. The copy
* reaches VG through a tap switch that carries no DC current and opens four gate delays before
* the string does.
Xvgf_on SLEEP READY VSS VSS VDD VDD VGF_ON sky130_fd_sc_hd__nor2_1
Xvgf_delay1 VGF_ON VSS VSS VDD VDD VGF_D1 sky130_fd_sc_hd__inv_1
Xvgf_delay2 VGF_D1 VSS VSS VDD VDD VGF_D2 sky130_fd_sc_hd__inv_1
Xvgf_delay3 VGF_D2 VSS VSS VDD VDD VGF_D3 sky130_fd_sc_hd__inv_1
Xvgf_delay4 VGF_D3 VSS VSS VDD VDD VGF_LATE sky130_fd_sc_hd__inv_1
Xvgf_top_buf VGF_ON VSS VSS VDD VDD VGF_TOP sky130_fd_sc_hd__buf_8
Xvgf_top_en VGF_TOP VGF_LATE VSS VSS VDD VDD VGF_TOP_B sky130_fd_sc_hd__nor2_8
Xvgf_tap_inv VGF_ON VSS VSS VDD VDD VGF_TAP_B sky130_fd_sc_hd__inv_4
Xvgf_tap_buf VGF_TAP_B VSS VSS VDD VDD VGF_TAP sky130_fd_sc_hd__inv_4
* 1100/0.35: 6.5 ohm, the slow switch's share of its string; at L = 0.15 it would leak microamperes at ff_hot
Xvgf_sw VGFT VGF_TOP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1100 l=0.35 nf=110 ad=159.5 as=161 pd=1127.9 ps=1142.5
* The PMOS's gate edge pulled the string's top 0.12 V below VSS before its channel formed. An
* NMOS beside it turns on first and lifts the top to VDD - Vt, and is off once the string is up.
Xvgf_swn VDD VGF_TOP VGFT VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=88.45 pd=617.4 ps=627.98
* 54 ohm units, four 5.73 um strips each
Xvgf_top1a VGFT VGFM1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top1b VGFT VGFM1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top1c VGFT VGFM1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top1d VGFT VGFM1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top2a VGFM1 VGFM VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top2b VGFM1 VGFM VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top2c VGFM1 VGFM VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_top2d VGFM1 VGFM VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_bottoma VGFM VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_bottomb VGFM VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_bottomc VGFM VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
Xvgf_bottomd VGFM VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
* tap switch, about 5 ohm
Xvgf_tap_n VGFM VGF_TAP VG VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xvgf_tap_p VG VGF_TAP_B VGFM VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* Half-size dummies on VG take back the channel charge that the tap leaves on it as it opens.
* Without them VG fell 10 mV at READY at ss_cold and took 100 ns to return.
Xvgf_dummy_n VG VGF_TAP_B VG VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xvgf_dummy_p VG VGF_TAP VG VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Varactor gate bias, VDD/3 from 2.7 kohm
Xvg_sw VGTOP BIASEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ long L, a short one leaks 0.9 uA at ff_hot
* 1 pF takes the switch's turn-on charge, which pulled this node 0.3 V below VSS
Xvg_top_cap VGTOP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xvg_top1 VGTOP VGMID VSS sky130_fd_pr__res_high_po_0p35 l=3.1  $ equal 4 kohm units keep the ratio over corners
Xvg_top2 VGMID VG VSS sky130_fd_pr__res_high_po_0p35 l=3.1
Xvg_bottom VG VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.1

.ends ciera_bias
