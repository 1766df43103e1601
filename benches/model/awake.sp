* Model bench circuit: the macro held awake, as in the swing bench but without its sequencer
* The deck includes ciera_top_awake, which the bench writes from ciera_top with the sequencer's
* outputs brought out as pins.

* supplies
* the reference and the bench drivers have their own supplies, so that the macro's current stands alone
VDD vdd 0 {vdd}
VTANK vtank 0 {vtank}
VREF vref 0 {vdd}
VDRV vdrv 0 {vdd}

* macro, reference and load
XDUT vdd vtank 0 iref pd cores1 cores0 bank2 bank1 bank0 vtune clk ready lop lon
+ biasen pre cen3 cen2 cen1 cen0 re3 re2 re1 re0 ben ciera_top_awake
XREF irefs vref 0 iref_source
VIREF irefs iref 0
XLOAD lop lon vdrv 0 div2_load

* Sequencer outputs at their levels after READY with four cores, each through a buf_2 as the
* sequencer drives them. The tank bench switches cores and links off by altering the levels.
VLBIASEN lbiasen 0 {vdd}
VLPRE lpre 0 0
VLCEN0 lcen0 0 {vdd}
VLCEN1 lcen1 0 {vdd}
VLCEN2 lcen2 0 {vdd}
VLCEN3 lcen3 0 {vdd}
VLRE0 lre0 0 {vdd}
VLRE1 lre1 0 {vdd}
VLRE2 lre2 0 {vdd}
VLRE3 lre3 0 {vdd}
VLBEN lben 0 {vdd}
VLREADY lready 0 {vdd}
XOBIASEN lbiasen 0 0 vdrv vdrv biasen sky130_fd_sc_hd__buf_2
XOPRE lpre 0 0 vdrv vdrv pre sky130_fd_sc_hd__buf_2
XOCEN0 lcen0 0 0 vdrv vdrv cen0 sky130_fd_sc_hd__buf_2
XOCEN1 lcen1 0 0 vdrv vdrv cen1 sky130_fd_sc_hd__buf_2
XOCEN2 lcen2 0 0 vdrv vdrv cen2 sky130_fd_sc_hd__buf_2
XOCEN3 lcen3 0 0 vdrv vdrv cen3 sky130_fd_sc_hd__buf_2
XORE0 lre0 0 0 vdrv vdrv re0 sky130_fd_sc_hd__buf_2
XORE1 lre1 0 0 vdrv vdrv re1 sky130_fd_sc_hd__buf_2
XORE2 lre2 0 0 vdrv vdrv re2 sky130_fd_sc_hd__buf_2
XORE3 lre3 0 0 vdrv vdrv re3 sky130_fd_sc_hd__buf_2
XOBEN lben 0 0 vdrv vdrv ben sky130_fd_sc_hd__buf_2
XOREADY lready 0 0 vdrv vdrv ready sky130_fd_sc_hd__buf_2

* pins, 1 kohm source resistance: PD low, mid code 4, mid VTUNE
* CLK and CORES fed only the sequencer and are held low.
RPD pd 0 1k
RCLK clk 0 1k
RC1 cores1 0 1k
RC0 cores0 0 1k
VB2 b2s 0 {vdd}
RB2 b2s bank2 1k
RB1 bank1 0 1k
RB0 bank0 0 1k
VT vts 0 {0.5*vdd}
RT vts vtune 1k
