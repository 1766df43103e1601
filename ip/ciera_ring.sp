* CIERA coupling ring: like-node switches between adjacent cores
.subckt ciera_ring P0 P1 P2 P3 N0 N1 N2 N3 G01 G12 G23 G30 VSS

* W/L = 800 keeps the coupling under 200 ohm at ss_cold (150 ohm over the cycle, 141 ohm by calibrated phase pull),
* where the gate sits at 1.59 V and the lvt switch conducts only around the tank's trough.
* W/L = 300 gave an R_eq of about 410 ohm there. 48 fingers of 2.5 um: each finger's gate is
* contacted at one end only, and the P and N switches' gates carry the tank's differential
* current through their channel capacitance. With 5 um fingers, shorting the links' extracted
* resistances raised the tank's R_p by 3.6 %.

* link 0-1
XM01P P0 L01 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5
XM01N N0 L01 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5

* link 1-2
XM12P P1 L12 P2 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5
XM12N N1 L12 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5

* link 2-3
XM23P P2 L23 P3 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5
XM23N N2 L23 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5

* link 3-0
XM30P P3 L30 P0 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5
XM30N N3 L30 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=133.92 ps=139.5

* gate lines
* The P and N switches' channel charge adds at twice the tank frequency (about 1 mA at 4.9 GHz),
* so each line is decoupled on the spot and held a little below VDD. The bleeder's 50 uA drops
* about 30 mV across the series resistor and a buf_16 driver (265 ohm), and the ripple stays under
* 10 mV on top of that. A buf_2 driver (2.4 kohm) would drop 140 mV and cost R_eq at ss_cold.
* series 300 ohm
* The fixed-width names are the ones that the kit's layout generator draws and Magic extracts.
XRS01 G01 L01 VSS sky130_fd_pr__res_high_po_5p73 l=4
XRS12 G12 L12 VSS sky130_fd_pr__res_high_po_5p73 l=4
XRS23 G23 L23 VSS sky130_fd_pr__res_high_po_5p73 l=4
XRS30 G30 L30 VSS sky130_fd_pr__res_high_po_5p73 l=4

* bleeder 36 kohm, 50 uA while the link is on
XRB01 L01 VSS VSS sky130_fd_pr__res_high_po_0p69 l=75
XRB12 L12 VSS VSS sky130_fd_pr__res_high_po_0p69 l=75
XRB23 L23 VSS VSS sky130_fd_pr__res_high_po_0p69 l=75
XRB30 L30 VSS VSS sky130_fd_pr__res_high_po_0p69 l=75

* decoupling 5 pF a line in three 29 um units, under 10 mV of ripple at 1 mA and 4.9 GHz
* The kit's generator draws a MIM up to 30 um a side, so each line gets three units.
XC01A L01 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC01B L01 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC01C L01 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC12A L12 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC12B L12 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC12C L12 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC23A L23 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC23B L23 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC23C L23 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC30A L30 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC30B L30 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC30C L30 VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends ciera_ring
