* Model bench circuit: core 0 biased as in the running macro, its tank nodes driven about VTANK

* supplies and logic levels
VDD vdd 0 {vdd}
VTANK vtank 0 {vtank}
VREF vref 0 {vdd}
VHI hi 0 {vdd}

* bias as after READY with core 0 alone
XREF iref vref 0 iref_source
XBIAS iref 0 hi hi 0 hi 0 0 0 hi tail0 tail1 tail2 tail3 ibuf idum1 idum2 idum3 vg vdd 0 ciera_bias

* core 0, mid code 4, mid VTUNE
XCORE p n tail0 hi 0 0 vtune vg hi 0 vdd 0 ciera_core
VT vts 0 {0.5*vdd}
RT vts vtune 1k

* Differential drive VD about VTANK. The pair's differential current (i(P) - i(N))/2 appears as
* the voltage of out across a noiseless transresistance of 1 ohm, for .ac and .noise.
VD d 0 dc 0 ac 1
EP px vtank d 0 0.5
EN nx vtank d 0 -0.5
VAP px p 0
VAN nx n 0
HD out 0 poly(2) VAP VAN 0 0.5 -0.5

* Coupling switch for its conductance table, as in the rcouple bench: an idle ring with link 0-1
* driven like the macro's, both terminals swept together by SWC, 1 mV apart
XTABLE SWD SWS SWC SWC SWC SWC SWC SWC GT01 0 0 0 0 ciera_ring
XGT01 vdd 0 0 vdd vdd GT01 sky130_fd_sc_hd__buf_16
VSWC SWC 0 1
VSWD SWD SWC 0.5m
VSWS SWC SWS 0.5m
