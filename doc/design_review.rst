CIERA design review
===================

The plan was reviewed before design work by reviewers who had no part in it, and the faults they could
show were fixed in the plan. A second review of the plan added two cases on the varactor. The first
transistor-level runs of the whole macro found three more, which are listed after them. Each row names
the run that covers it. Figures are from the schematic with the kit's tt models unless the row says
otherwise, and "not run yet" means exactly that.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 1
     - Precharge lost by charge sharing
     - Any corner, four cores: the mirror line alone was precharged, and PRE fell as CEN joined
       1.5 to 5 pF of grounded tail gates, so no core ran at READY.
     - serious
     - PRE stays high two edges after CEN. A switched diode replica fed with 3 mA copied from IREF
       charges the enabled tail gates.
     - wakeup at every corner and in mismatch (CI, extracted array): amp_err_pct 0.38 % at worst (ss_cold
       sample 5), four cores locked.
   * - 2
     - CORES change without precharge
     - ss_cold, one core to four while awake: three grounded tail gates pulled the line down and
       READY rose over dead cores.
     - serious
     - A CORES change drops READY, raises PRE, applies the new enables at the next edge and repeats
       the count. One registered copy of CORES feeds both the change detector and the enables.
     - ``make modes`` at tt, ss_cold and ff_hot (CORES 1 to 4, 4 to 1, 1 to 2, 2 to 4, and a 3 ns PD
       pulse), judged against the wake-up limits, with the flow's routed sequencer, on the first drawing of the array: worst 52.16 ns to
       READY, 0.20 % and 0.30 deg at READY (ss_cold).
   * - 3
     - Varactor step outside the VTUNE range
     - ss_cold: with its gate on the tank, the varactor needed VTUNE above 1.95 V.
     - serious
     - The varactor is coupled through 3.65 pF of MIM and its gates are biased at VG, about VDD/3.
     - tuning at every corner, three VTUNE points a code (CI, extracted array): least overlap 30.1 MHz
       (ss_cold).
   * - 4
     - Ring gate ripple above the device limit
     - ff_hot: the P and N switches' channel charge adds at 2 f0 and lifts a gate line at 1.98 V.
     - serious
     - Each gate line has 5 pF of local MIM, a 300 ohm series resistor and a bleeder that holds it
       about 30 mV below VDD. Kit buf_16 cells drive the lines.
     - swing and wakeup vmax_v (CI): 1.93 V at tt. At ff_hot the row is open at 2.057 V, set by the
       bias block's logic lines, not by the ring's gate lines.
   * - 5
     - Clock into power-down current
     - ff_hot, PD held, CLK running: a gating latch or port buffer takes 3 to 10 uA.
     - serious
     - One kit or2 cell is the only cell on CLK (an and2b until finding 22), kept through the OpenROAD
       flow, with the clock tree rooted after it. The flow script fails if any other cell loads CLK.
     - pdcur at ff_hot with CLK running, on the flow's routed netlist (CI): ipd_ua 0.57.
   * - 6
     - Ideal IREF source in power-down
     - An ideal 50 uA source drives the opened pin to about 16 V.
     - serious
     - Every bench feeds IREF from a kit PMOS mirror. pdcur prints the pin voltage.
     - pdcur at ff_hot: the pin rests at 1.98 V.
   * - 7
     - MIM spread larger than planned
     - ss corners, code 0: the edge term moves a 10 um unit by +13.6 % and -12.6 %.
     - moderate
     - The band was sized from the kit's corner model: 2.22 to 2.65 GHz at tt.
     - tuning at all four corners: 2.286 GHz at most at the low end (ff_hot) and 2.549 GHz at least
       at the high end (ss_hot).
   * - 8
     - Varactor span judged at the DC point
     - ss_hot, cap high: the full swing cuts the small-signal span.
     - moderate
     - The span is taken from the running tank's frequency, at least 1.2 bank steps.
     - tuning: 1.4 bank steps at ss_cold.
   * - 9
     - Buffer dummies not free
     - Biased full-size dummies cost 16 mW; unbiased ones detune core 0.
     - moderate
     - Dummy pairs of the buffer's size on cores 1 to 3, each with a 0.3 mA tail enabled with its core.
     - phase_ss_deg 0.35 deg at worst (ss_cold sample 7) and power 26.9 mW at tt (CI, extracted array).
   * - 10
     - Coupling check at the wrong amplitude
     - ss_cold: R_eq taken from in-phase waveforms is 20 to 43 % off.
     - moderate
     - R_eq is taken from the detuned pair's own waveforms, and both amplitudes are printed.
     - rcouple at every corner: amplitudes 485 to 539 mV with phi 9.4 to 11.4 deg (see case C
       below).
   * - 11
     - CPU time understated
     - trrandom's breakpoints cost four times the points at a 5 ps step.
     - moderate
     - A 164 ps noise step, scaled to keep 4kT/R_p at f0 (80 ps until the CI budget work). A 50 ps step
       coincides with the clock's breakpoints and stopped ngspice on "timestep too small", and so did 160 ps
       at the 120 ns end of a run; no multiple of 164 ps meets a bench's edge or end.
     - One 85 ns wake-up run takes about 163 s of one core while eight share the machine (CI). The CI time is
       finding 13.
   * - 12
     - READY is a timed flag
     - IREF absent at PD release: READY still rises at the tenth edge.
     - moderate
     - The precondition (IREF present and settled before PD falls) goes into the datasheet.
     - Not built yet: the datasheet comes with the third step.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 2.1
     - Varactor well on VTUNE tunes both ways
     - tt: with well, source and drain on VTUNE the gate accumulates at low VTUNE and inverts at
       high VTUNE, so frequency rises and then falls.
     - serious
     - The well sits on VDD (through a 2 kohm feed with a bleeder, about 50 mV below VDD while awake).
     - The tuning measurement fails unless frequency falls monotonically with VTUNE at every code.
       It held at all four corners.
   * - 2.2
     - Varactor gate above 1.98 V during wake-up
     - ff_hot, VTUNE at VDD: the gates rest at 0 V in power-down and charge through their bias
       resistors long after the tank swings.
     - serious
     - Each core holds its varactor gates at VG through a switch until its CEN rises, and PRE adds a
       50 ohm divider so that VG settles within one clock period.
     - Project row device_voltage_wake_vtune at ff_hot, VTUNE at 0 and VDD, wake-up into steady
       state: open at 2.057 V (CI), set by the bias block's logic lines rather than by the varactor.

First runs of the whole macro
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - A
     - Slow lock from a noise start
     - tt, four cores from noise: the cores settled into a ring mode with neighbours 90 to 145 degrees
       apart and took 35 ns to fall into phase, so the phase at READY was 158 degrees.
     - serious
     - Each core's CEN edge kicks its P node through a small MIM (about 10 mV), so every core starts
       from the same state and the noise only seeds what is left.
     - wakeup: phase_ready_deg 0.09 deg at tt and 0.56 deg at worst (ss_cold mismatch).
   * - B
     - Varactor bias far behind the tank
     - tt: the VG line (about 35 pF) and each gate (5.5 kohm and 4.3 pF) settled over 20 to 90 ns,
       and the varactor saw 2.25 V.
     - serious
     - Gate hold and fast VG divider, as in 2.2.
     - wakeup at tt, vmax_v 1.90 V.
   * - C
     - Equation 5.15 against phase pull
     - tt: R_eq from equation 5.15 read 33 ohm against 77 ohm by phase pull. The switch's 2 f0
       common-mode current met a common-mode resonance near 2 f0 with uncoupled inductor halves.
     - moderate
     - Inductor halves coupled with k = 0.8, the fundamental's phase in place of zero crossings, and
       the exact two-tank pull formula left 19.9 % at tt and 22.7 % at ff_hot. The pull formula
       itself read 8 % high on a plain resistor, so the pull is now calibrated on three
       resistor-coupled pairs at the switch pair's codes, with phi near 10 degrees. The row judges
       reff_ohm, which keeps the 2 f0 and 3 f0 differences that the switch's own current raises on
       the tanks and that equation 5.15 drops.
     - rcouple at every corner (signoff sim): agree_pct 2.2 to 6.7 %, where R_eq alone reads 4 to
       19 % low against the calibrated pull (design failures, "Coupling check 57 % off").

Review of the first cut and of the layout step
----------------------------------------------

The landed first cut and the plan's layout section were reviewed again, with the first cut's CI run and its
wake-up waveforms. The state of each finding after the corner work is below. Figures marked CI come from the
clean-clone `.ci/run` recorded in the README, with the kit's models and every bench that holds the array on
its extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 13
     - CI does not fit two cores
     - The clean-clone CI took 49.5 minutes and 351 CPU-minutes on eight cores, about 175 minutes on two.
     - serious
     - Every corner, sample and row kept. The wake-up run ends at 85 ns with a 10 ps step ceiling, the
       swing run at 75 ns with 10 ps (ending at 65 ns read the power 18 to 47 % high), the tuning bench has three
       settled VTUNE points a code over 958 ns at 10 ps (0.1 % low against 5 ps), wakeup_vtune carries the
       VTUNE-end device voltage through steady state so swing_vtune is gone, the tank noise step is 164 ps,
       rcouple runs 30 ns at a 10 ps step ceiling, and every transient bench runs ngspice's KLU solver.
       Our extraction of the array merges parallel fingers (213 MOSFETs) and takes couplings under 3 fF to
       VSS. Sign-off runs four benches at a time: with eight, each run took a third more CPU time than alone.
     - `.ci/run` under `time` on a clean clone of c504704: 136.3 CPU-minutes, 37.6 minutes on eight cores
       (CI, extracted array, routed sequencer); the 20 wake-up runs took about 205 s each.
       The 85 ns wake-up was checked against 120 ns runs at ss_cold, nominal and eight samples, from the
       same runs: every figure within 43 ppm, 0.06 %, 0.11 points of precharge error or 0.01 deg
       (routed sequencer, 271 ppm at worst at 120 ns). Before the bias block's mirror diode went
       to 200 uA the same check failed (freq_ready_ppm 702 at 85 ns, 1041 at 120 ns in the samples; design
       failures, wake-up figures still moving at 85 ns).
   * - 14
     - Save list breaks on the extracted array
     - First extracted wake-up at tt: the save list names the schematic's hierarchy, and the flat
       extracted netlist has none of it, so vmax_v fails.
     - serious
     - The save list is built from the netlists that the benches simulate: a cell that the configuration
       names with an extracted netlist is read from it, and a missing one fails the build.
     - Unit tests of the save list on an extracted netlist and on a configuration that includes the
       array's entry. Every bench that holds the array runs the extraction (CI), and vmax_v covers its nets:
       the extracted array's bank bias switch of a bit that is on read 2.061 V at ff_hot until the layout
       kept the kick line off its bias node (1.992 V now), and the varactor hold lines read 2.048 V.
   * - 15
     - Ring decoupling MIMs beyond the generator
     - The generator draws cap_mim_m3_1 up to 30 um a side; one 50 um unit cannot be drawn.
     - moderate
     - Four 25 um units a link. The varactor well's 2 pF decoupling is two 22.63 um units for the same reason.
     - LVS of the drawn array matches (signoff/ciera_array.toml, CI).
   * - 16
     - Outside wires lose their load, tuning margin smaller
     - The array's estimated 60 fF a node stood for the outside runs; extracted, they carry nothing.
     - moderate
     - Outside loads in ciera_top and the tuning bench, with the buffer's and dummies' input pairs in the
       tuning bench.
     - The drawn tank nodes hold 553 to 564 fF, about 250 fF of it Magic's metal 4 to metal 3 term over
       the MIM plates, against 210 fF planned. The fixed MIM went from 17.05 to 14.5 um a side and the
       link-end estimates left ciera_top and the tuning bench. On the extraction (CI): band top 2.530 GHz
       (ss_hot), bottom 2.287 GHz (ff_hot), least overlap 30.1 MHz (ss_cold), and 2.435 GHz after wake-up at
       code 4, tt. The trim follows Magic's count; without the MIM term the array would run about 1.2 %
       higher.
   * - 17
     - VG set wrong during PRE, frequency drifts after READY
     - ss_cold: VG at 0.385 V against 0.54 V when PRE fell, core 0 0.31 % off its final frequency at READY.
     - moderate
     - Both dividers are three equal units of the same poly, each fed by a PMOS at the same current
       density. The fast one is a copy at 1/76 of the resistance on a tap switch with charge dummies, and it
       holds VG from PD's fall to READY, so the varactor gates finish settling before READY rather than
       before CEN.
     - Rows wake_frequency and wake_frequency_mismatch (1000 ppm): 95 ppm at worst over the corners (ss_cold) and
       228 ppm in the samples (ss_cold sample 5) (CI). These rows needed a faster mirror diode as well (finding
       18): at 120 ns two of eight ss_cold samples read over 1000 ppm before it.
   * - 18
     - Precharge error sets the amplitude error
     - ss_cold: the tail line 20 % low when PRE fell, amp_err_pct 5.0 to 5.5 %.
     - moderate
     - Cascodes put the PMOS mirror, the NMOS copy and the replica at matched drain voltages, and the
       line switch is a 200 um NMOS with a half-size dummy that takes back its charge. The pin's 50 uA is
       multiplied by four into a 20 um mirror diode, so that the diode corrects what the precharge leaves
       four times faster (its 5 um, 50 uA predecessor took 35 to 50 ns at ss_cold). The 80/0.5 PMOS pair that
       feeds it leaves its NMOS copy in saturation at ss_cold.
     - Rows precharge and precharge_mismatch (5 %): 1.18 % at worst over the corners (ss_hot) and 3.28 % in
       the samples (ss_cold sample 1) (CI). amp_err_pct 0.17 % at ss_cold and 0.38 % in the samples (CI).
   * - 19
     - Switching steps above the supply
     - ff_hot: the IREF pin at 2.10 V, VDDW at 2.10 V, CEN0 at 2.05 V.
     - serious
     - The IREF isolation NMOS closes two gate delays after the PMOS. The cores' well and bank-logic
       bleeders are PMOS devices turned on as PD falls, and the well has 2 pF of decoupling. The start kick
       is driven from VDDL. The fast VG string is lifted by an NMOS before its PMOS closes.
     - device_voltage rows at ff_hot: 2.057 V (CI, extracted array), from 2.13 V. Still open after three
       recorded attempts; the third kept the kick line off the bank bias nodes in the layout (2.061 to
       1.992 V on that switch). The NMOS that lifts the fast VG string, PRE_B and the cores' hold lines
       pass VDD by 70 to 80 mV, and some twenty logic lines by 1 to 20 mV, where VDD equals the limit (design
       failures, "Device voltage at ff_hot (open)").
   * - 20
     - Pull check biased at large detuning
     - tt: the pull formula read 8 % high on a plain resistor at 12 % detuning.
     - moderate
     - Three resistor-coupled pairs at the switch pair's codes calibrate sin(phi) against R, with phi near
       10 degrees at every corner. The row judges reff_ohm, the resistance over the whole cycle, because the
       switch's own current raises 2 f0 and 3 f0 differences on the tanks that g(t) mixes back to the
       fundamental and that equation 5.15 drops. R_eq of equation 5.15 reads 19 % low at ss_cold, where the
       switch conducts only near the troughs, and 15 % low at ff_hot, where it conducts for most of the
       cycle, while reff_ohm reads 7 % and 3 % high.
     - coupling_resistance at every corner: 2.2 to 6.6 % (6.6 % at ss_hot) (CI, 10 ps step ceiling).
   * - 21
     - Inductor coupling assumed, not stated
     - ciera_ind couples its halves with k = 0.8, which sets the common-mode inductance and the ring's
       2 f0 behaviour.
     - moderate
     - Wake-up and rcouple once at k = 0.5 and Q = 8 (`make crossings`).
     - At tt with k = 0.5 and Q = 8, extracted first drawing of the array, the cores still lock (0.45 deg at READY, 46.8 ns),
       but the switch pulls like 141 ohm (reff_ohm 130 ohm) against 39 ohm with k = 0.8, while R_eq of
       equation 5.15 stays at 41 ohm. The datasheet gives L, Q and k as the inductor the macro expects.

Sequencer testbench, flow and model
-----------------------------------

The sequencer's own testbench, written against a cycle model of the plan's sequence, found one more fault.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 22
     - Count one edge early
     - PD released while CLK is high: the AND clock gate's output rose with the release, so BIASEN came
       at the first edge and READY at the ninth (16 of 877 checks).
     - moderate
     - The clock gate is an OR of CLK with PD, which holds the gated clock high in power-down. PD clears
       the step counter directly as well as through the synchroniser, because asserting PD with CLK low
       now makes a rising edge.
     - logic_bench and logic_reset (CI): no failures in 877 checks, no unknown output. powerdown_current
       at ff_hot 0.566 uA with the OR gate on the flow's routed netlist.

Review of the drawn array
-------------------------

A later review read the first drawing of the array with its wiring resistance extracted. Its rows keep the
numbers of the design review's table "Review of the drawn array, the model and the sequencer flow".

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 36
     - Tank wiring sets the tank Q
     - tt, resistance extracted: 13 to 18 ohm from the inductor pin to the tank MIMs and 43 to 52 ohm to the
       pair's drains; the cores ran at 0.10 V and 1.85 GHz.
     - serious
     - Each side's capacitors in one column under a metal 5 plane, the inductor pin at their middle, every
       tank branch strapped onto it, P and N mirrored about the axis. Bank switches 40/0.15 a unit and ring
       switches of 2.5 um fingers, after the first redrawing read a tank Q of 7.65 to 7.82 (design failures,
       "Tank Q 7.7 on the redrawn array").
     - Rows array_locked and tank_q of the array's own configuration, resistance extracted (CI run of
       7275a00): four cores locked at tt, ss_cold and ff_hot (0.81, 0.79, 0.81 V; 2.476, 2.423, 2.532 GHz),
       tank Q 8.33, 8.40 and 8.28
   * - 37
     - Tail and VSS paths starve the cores
     - tt, resistance extracted: 52 to 84 ohm from VSS to the tail sources, 5 mA through one via2.
     - serious
     - Tail on a metal 4 ground plane with via arrays on every source strip, a 3 um ground strap and a 6 um
       rail to a 6 um metal 5 strap; ports labelled along their straps.
     - The same rows; the README's table of high-current paths, counted in the GDS.
   * - 38
     - Pair gate resistance and dummies
     - 5 um gate fingers about 1 kohm from P or N; dummies as separate devices.
     - moderate
     - 2.5 um fingers; one device a row with a dummy finger at each end in the same diffusion, tied to the
       source.
     - LVS (CI); tank_q. Shorting every P and N resistor, the pair's gates included, raised R_p by 3.9 %
       on the first redrawing.
   * - 39
     - Links differ and carry series resistance
     - Links fed at different orientations by long single-point trunks.
     - moderate
     - One link cell, turned to run from its A core to its B core, with edge bands that match the cores'
       inner corner, 0.94 um stacked straps with over a hundred via2 and via3 each, and four via4 a landing pad.
     - array_locked at tt, ss_cold and ff_hot (CI).
   * - 40
     - Sparse floor plan
     - 0.70 mm2 at 9 % fill in the cores.
     - moderate
     - Tank columns around the axis; 0.40 mm2. The control cells above and below the tanks still take about
       half of the array's height.
     - Area in the README's layout section. The 0.15 mm2 plan is not reached.

The macro has no feedback amplifier and no self-biased block, so no loop-gain or start-up bench of its own
is needed. The bias mirrors copy IREF from outside, the precharge is a switched diode replica, the buffer is
open loop, and the cores' start-up is judged by the wake-up rows at every corner and in mismatch.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 26
     - Documents misstate READY and device voltage
     - Pin tables: READY at the tenth edge after any CORES change, not the eleventh. README, datasheet:
       ff_hot miss on wake-up edges alone; hold lines also pass 1.98 V in steady state.
     - moderate
     - Corrected
     - none
