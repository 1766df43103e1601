# CIERA

CIERA is a quad-core 2.44 GHz LC oscillator hard macro in SKY130, the local oscillator of a low-power
2.4 GHz radio. It wakes from power-down into locked, in-phase oscillation within 60 ns, and runs one, two or
four NMOS cores coupled by a ring of time-variant resistive switches, trading current for phase noise. Every
block is transistors on the kit's devices. The array of four cores and the ring is drawn in Magic, DRC and
LVS clean, and every bench that holds the array runs its extraction. The sequencer goes through the stock
OpenROAD flow, and the benches run its routed netlist. The macro meets its wake-up, phase, tuning, swing, power,
power-down and coupling figures at every corner and in mismatch. Its Verilog-A model agrees with the
transistors' amplitude within 12.5 %, and the Leeson estimate gives four cores 6.0 dB less phase noise than
one. The device voltage at the fast, hot corner is still open (2.057 V against 1.98 V) after three recorded
attempts. The datasheet is `doc/datasheet.md`.

```
             VTANK (0.95 to 1.05 V)
       L0 2.5 nH     L1           L2           L3          ciera_ind, outside the drawn core
        |            |            |            |
  +-----+------------+------------+------------+-----+
  |  core0  ==S==  core1  ==S==  core2  ==S==  core3 |    ciera_array: four ciera_core, one ciera_ring
  |    ||                                       ||   |    ==S== link: nfet_01v8_lvt switches on P and N
  |    ++==================S=====================++  |    ring closed 3-0
  +----+---------------+-------------+---------------+
       |P0/N0          |TAIL0..3     |VG, BANK, VTUNE, CEN0..3
  ciera_buf        ciera_bias <-- IREF 50 uA
  CML buffer       tail mirror, precharge, VG bias, per-core gating
       |                ^
  LOP/LON          ciera_seq (SystemVerilog, sky130_fd_sc_hd) <-- CLK 200 MHz, PD, CORES[1:0]
  to the divide-by-two input stage                          --> READY
```

## Results

The figures below are printed by `signoff run signoff/ciera.toml` in a clean-clone run of `.ci/run` at commit
7275a00, with the kit's SKY130 models. Every bench that holds the array (wakeup, wakeup_vtune, tuning, swing, pdcur) runs our
merged extraction of the drawn array; the bias block, buffer and inductors are schematic, and the sequencer is
the flow's routed netlist as kit cells with each net's extracted capacitance. The model bench fits its
Verilog-A model from block runs at each corner and compares it with four transistor cores on the extracted
array; its phase-noise figures are Leeson estimates. The
rcouple bench runs two schematic cores and the schematic ring, loaded with 630 fF a tank node, at which the
schematic array runs at the extraction's frequency. "Worst" is taken over the corners tt, ss_cold, ff_hot and ss_hot, and
over eight fixed-seed mismatch samples at tt and ss_cold where the row asks for them. The run column names the
bench and the corner where the worst value fell. Rows still open are in `signoff/pending`.

| Row | Limit | Worst | Run | Status |
|---|---|---|---|---|
| Frequency after wake-up, code 4 | 2.40 to 2.48 GHz | 2.450 GHz | wakeup, tt, extracted | met |
| Cores locked after wake-up | 4 | 4 | wakeup, every corner, extracted | met |
| PD release to READY | 60 ns at most | 47.06 ns | wakeup, ss_hot, extracted | met |
| Amplitude error at READY | 10 % at most | 0.18 % | wakeup, ss_cold, extracted | met |
| Phase between cores at READY | 5 deg at most | 0.43 deg | wakeup, ss_cold, extracted | met |
| Phase between cores, steady state | 5 deg at most | 0.44 deg | wakeup, ss_cold, extracted | met |
| The same four, eight mismatch samples | as above | 47.08 ns, 0.39 %, 0.60 deg, 0.58 deg | wakeup, ss_cold samples 7, 5, 3 and 3, extracted | met |
| Frequency at READY against final (our own row) | 1000 ppm at most | 81 ppm, 219 ppm in the samples | wakeup, ss_cold and its sample 5, extracted | met |
| Tail current as PRE falls against final (our own row) | 5 % at most | 1.05 %, 2.91 % in the samples | wakeup, ss_hot and ss_cold sample 1, extracted | met |
| Lowest frequency reached | 2.40 GHz at most | 2.287 GHz | tuning, ff_hot, extracted | met |
| Highest frequency reached | 2.48 GHz at least | 2.551 GHz | tuning, ss_hot, extracted | met |
| Least overlap of adjacent codes | 0 MHz at least | 26.9 MHz | tuning, ss_cold, extracted | met |
| Swing at the divider, 1, 2 and 4 cores | 300 mV at least | 483 mV | swing, ff_hot, one core, extracted | met |
| Power, four cores | 35 mW at most | 26.9 mW | swing, tt, extracted | met |
| Power-down current, CLK running | 5 uA at most | 0.57 uA | pdcur, ff_hot, extracted | met |
| Coupling resistance against calibrated phase pull | 15 % at most | 8.3 % | rcouple, ss_cold, schematic cores and ring | met |
| Largest device voltage, wake-up and steady state | 1.98 V at most | 1.93 V at tt, 2.057 V at ff_hot | wakeup and swing, extracted | open at ff_hot |
| The same at VTUNE = 0 and VDD | 1.98 V at most | 2.057 V | wakeup_vtune, ff_hot, extracted | open |
| Model amplitude against the transistors, four cores | 15 % at most | 12.5 % | model, ss_cold, model and extracted | met |
| Phase noise at 1 MHz, one core less four (estimate) | 4.5 dB at least | 6.02 dB | model, ss_cold, model estimate | met |
| Phase noise at 1 MHz, one core (stretch, estimate) | -117 dBc/Hz | -119.7 dBc/Hz | model, ff_hot, model estimate | printed |
| Phase noise at 1 MHz, four cores (stretch, estimate) | -123 dBc/Hz | -125.7 dBc/Hz | model, ff_hot, model estimate | printed |
| Sequencer testbench failures | 0 | 0 of 877 checks | logic, RTL with the kit's cell models, Icarus | met |
| Unknown outputs after reset | 0 | 0 | logic, reset test, Icarus | met |
| Flow violations (route, antenna, DRC) | 0 | 0 | flow, stock OpenROAD flow, sky130hd | met |
| Setup and hold slack, slow and fast, 5 % derate | 0 ns at least | 1.758, 0.539, 4.137, 0.204 ns | flow, ss -40 C 1.60 V and ff -40 C 1.95 V | met |
| Cores locked, resistance extracted (our own row, array configuration) | 4 | 4 | array, tt, ss_cold and ff_hot, resistance extracted | met |
| Least tank Q, resistance extracted (our own row, array configuration) | 8 at least | 8.28 | tankq, ff_hot, resistance extracted | met |

At the pins the macro takes 11.2 mW with one core, 16.4 mW with two and 26.9 mW with four (swing, tt,
extracted). The device-voltage misses at ff_hot, where VDD equals the 1.98 V limit, are steps past a rail on
wake-up edges and, in steady state, the cores' varactor hold lines, which ripple below VSS every cycle while CEN
sits at VDD. On the wake-up edges they are the NMOS that lifts the fast VG string (its gate carried 77 mV above
VDD as the string comes up), PRE_B, the cores' hold lines and some twenty logic lines that pass VDD by 1 to
80 mV. The design failures note says what was mended on the way from 2.13 V, the three recorded attempts, and
why the row stays open.

The coupling row judges the resistance over the whole cycle (reff_ohm) against the phase pull of a detuned
pair, calibrated on resistor-coupled pairs at the same codes. R_eq of equation 5.15 of the multicore
oscillator thesis (Section 5.3.1) is printed beside it and reads 4 to 18 % low. The design review says why.

### Model and phase-noise estimate

`model/ciera_osc.va` (OpenVAF) has four parallel tanks, each with the inductance of `ciera_ind`, the
capacitance and loss of the whole tank at the code, and a negative conductance fitted to the pair's DC current
against its differential voltage, with like nodes of adjacent enabled cores coupled through R_eq. The model
bench (`ciera_measure/model.py`) runs the block decks at the corner it is given (the pair's I-V, capacitance
and noise on the schematic core and bias, the tank's impedance on the extracted array with its loads, the ring
switch's conductance, a seeded mismatch run of 16 schematic cores for the spread), a 30 ns run of four
transistor cores on the extracted array, and the model with one, two and four cores. One corner took about
50 s of wall time in the CI run named above.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Amplitude, model against transistors | 1043 / 1109 mV | 962 / 1100 mV | 1136 / 1142 mV | 964 / 1057 mV |
| Model error | 5.9 % | 12.5 % | 0.6 % | 8.8 % |
| Phase noise, 1 / 2 / 4 cores (estimate) | -120.1 / -123.1 / -126.2 | -120.7 / -123.8 / -126.8 | -119.7 / -122.7 / -125.7 | -119.8 / -122.8 / -125.8 dBc/Hz |
| Noise factor (estimate) | 9.9 | 9.7 | 10.2 | 8.1 |
| R_eq of a ring switch, coupling bandwidth | 35 ohm, 696 MHz | 115 ohm, 205 MHz | 22 ohm, 1130 MHz | 80 ohm, 284 MHz |

The model reads low at every corner. A study on the first drawing of the array found the tank's loss at full
swing equal to its small-signal R_p (345 against 346 ohm at tt), and the pair giving 7.5 % (tt) to 13.5 %
(ss_cold) more current at 2.44 GHz than its DC curve, because the tail's common node swings 0.35 to 0.53 V at
twice the carrier; it was not repeated on the present drawing. A fit to a driven run of the pair would take
that in. The noise factor is 8 to 10 rather than the plan's 2.5, because the tail's noise reaches the tank once
the pair has switched. The kit's poly resistors do make noise in `.noise` (40 to 61 % of the
core's passive noise at balance), and the bench fails if they show none.

### Sequencer

`make seq` runs `flow/run_flow.sh`, which takes the RTL through the stock OpenROAD flow on sky130hd with a slow
(ss, -40 C, 1.60 V) and a fast (ff, -40 C, 1.95 V) corner, 5 % derates and a hold margin, then times the
routed design with its extracted parasitics one corner at a time and counts violations. The clock gate is the
only cell on CLK and the tree is rooted after it, and the script fails otherwise. The routed netlist (76 cells
with devices on a 39.5 um square die) becomes kit-cell SPICE with each net's capacitance, which the wakeup,
swing, pdcur and modes benches simulate. The flow bench runs the same script in its own folder.

The logic bench runs a self-checking SystemVerilog testbench against a cycle model of the sequence (42 cases:
wake-up at each core count, every change of CORES while awake and on a clock edge, PD at every step, PD
pulses shorter than a clock period, CLK stopped low and high in power-down), and a reset test in Icarus that
counts unknown outputs from PD's assertion with CLK running and stopped. The testbench found that PD released
while CLK was high started the count one edge early, and the clock gate is now an OR that holds the gated
clock high in power-down (design failures).

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| iref_never_isolated | the reference pin left connected in power-down | powerdown_current |
| winding_loss_decade | each inductor half's series loss a decade high | function_tt, 2.121 GHz against 2.40 |
| pre_released_with_cen | PRE released on the edge that applies CEN | logic_bench, 108 failures |
| ring_link_swapped (array) | the ring link's P and N bands swapped at its edges | LVS |

The winding-loss fault is in a block that stays schematic and that the model bench simulates. On the model
bench at tt, in a run on the first drawing of the array, it moved the model's tank to Q = 1.5 and R_p = 68 ohm,
its amplitude from 1004 to 120 mV and its one-core phase-noise estimate from -120.0 to -99.8 dBc/Hz (the
transistors ran at 120 mV too, so the model still agreed within 0.2 %). The model's rows follow the circuit, as
they should, so the fault is caught on the transistors, where the cores fall to 2.12 GHz in the CI run named
above.

### Drawn array

`signoff run signoff/ciera_array.toml` checks the array alone (CI): DRC in KLayout and Magic, LVS, and two
rows of our own on the array with its wiring resistance, which signoff extracts itself (`parasitics = "rc"`,
about 63,000 resistors): four cores locked at code 4 and mid VTUNE (array bench, the cores enabled together
with their start kicks, 40 ns), and the least tank Q of the four cores from their differential impedance with
the pairs off, code 4, mid VTUNE, inductor included (tankq bench). A planted layout fault (the ring link's P and
N bands swapped at its edges) is caught by LVS. Figures of the CI run of commit 7275a00:

| Figure, resistance extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cores locked (4 at least) | 4 | 4 | 4 |
| Worst phase between cores | 0.008 deg | 0.48 deg | 0.003 deg |
| Frequency, code 4 | 2.476 GHz | 2.423 GHz | 2.532 GHz |
| Differential amplitude a core | 0.81 V | 0.79 V | 0.81 V |
| Least tank Q (8 at least) | 8.33 | 8.40 | 8.28 |
| Tank R_p and resonance, pairs off | 327 ohm, 2.497 GHz | 320 ohm, 2.429 GHz | 335 ohm, 2.577 GHz |

The array bench runs with a stiffer tail bias than the macro's (design failures, "Array bench on the
resistance extraction"), so its frequencies sit above the wake-up bench's. The resistance costs 19 to 21
CPU-minutes in CI: each array run took about 6 minutes and each tank-Q run about 1 minute (wall time of
single-thread ngspice runs, two at a time), against about 100 s for an array run on our merged extraction.

The array covers 398,888 um2 (CELL.area_um2, 378.9 by 1052.8 um) with 14,797 fF of wiring (CELL.wiring_fF).
Each tank node carries 616 fF (P) and 586 fF (N) of wiring in our merged extraction (`python3 -m
ciera_measure.nodecap`), Magic's metal 4 to metal 3 term over the MIM plates included. The band was
re-centred for the new wiring with the fixed MIM, one 24.5 by 24.7 um unit a side, which puts code 4 at
2.450 GHz at tt on the wake-up bench (centred at 2.440 GHz before the extraction's junction areas were mended,
design failures). The tuning margins are then 113 MHz below the 2.40 GHz edge (lowest frequency 2.287 GHz at
ff_hot), 71 MHz above the 2.48 GHz edge (highest 2.551 GHz at ss_hot) and an overlap of 26.9 MHz between
adjacent codes at ss_cold.

### Corner crossings and mode changes

`make crossings` ran the wakeup, swing (one core), tuning, pdcur and rcouple benches once at four crossings of
the specification's ranges, and `make modes` ran the mode-change bench at three corners. Both are outside CI
and ran on the extracted array. The crossings ran with the circuits before the flow's routed sequencer, the OR
clock gate and the extraction's mismatch fix, and were not run again since. The modes run below is of the
circuits before the array was redrawn for its currents (first drawing, 20/0.15 bank switches a unit); neither
target has been run on the present drawing.

| Run | Result |
|---|---|
| ss, -40 C, VDD 1.98 V, VTANK 0.95 V | every row met except the device voltage, 2.111 V on the NMOS that lifts the fast VG string of the bias block |
| ff, 85 C, VDD 1.62 V, VTANK 1.05 V | every row met, with the least one-core swing of the crossings (438 mV) |
| ss devices, low res and cap, ss_hot supplies | every row met, with the highest lowest frequency of the crossings, 2.333 GHz |
| ff devices, high res and cap, ff_hot supplies | every row met except the device voltage (2.057 V, as at ff_hot), with the lowest band top of any run, 2.510 GHz |
| tt, inductor halves at k = 0.5, Q = 8 | wake-up met (46.8 ns, 0.45 deg at READY), but the switch pulls like 141 ohm against 39 ohm at k = 0.8 |
| modes at tt, ss_cold, ff_hot, first drawing of the array | every row met; worst event 52.16 ns from the change to READY (ss_cold, one core to four), 0.20 % at READY (ss_cold, two cores to four) and 0.30 deg (ss_cold, two cores to four); tt 51.82 ns, ff_hot 51.68 ns |

The mode-change bench changes CORES from one to four, four to one, one to two and two to four while awake and
gives PD a 3 ns pulse.

### Run time

The whole of `.ci/run` on a clean clone of commit 0f43254 (the same circuits, benches and checks as 7275a00,
whose figures are above), beside the shared folder that holds the lock, with an empty HOME, benches on the
extracted array and nothing else running on the machine, took 95.5 minutes on eight cores and 184.4
CPU-minutes (182.3 user and 2.1 sys under `time`). That is over the 180 CPU-minutes allowed for a machine of
two cores, and it stays open. A clean clone of the same commit without the shared folder beside it took 96.7
minutes and 187.0 CPU-minutes. The same checks took 165.2 CPU-minutes on a clean clone of 4920422 in an
earlier session; here every bench ran longer on the same decks. `make test` runs two benches at a time, or one
on a machine of one core. Summed over the run folders of 0f43254 (wall time of single-thread ngspice runs),
the 20 wake-up runs took 74.1 minutes (about 222 s each), the 12 swing runs 35.4, the four tuning runs 18.0,
the two wakeup_vtune runs 7.8, rcouple 7.1 and pdcur 2.3; the array's resistance-extracted array and tank-Q
runs took 20.3 minutes, its extraction check 1.3 and the fault checks 4.7.

Runs that share the machine slow each other down: the same 30 ns wake-up deck took 80 s of CPU time alone, 94 s
on average with four copies running and 109 s with eight. rcouple runs at a 10 ps step ceiling, which read reff
and the calibrated pull within 0.3 % of the 5 ps run, R_eq of equation 5.15 within 1.1 % and agree_pct within
0.13 points, at 72 % of its CPU time. The design failures note ("CI over its CPU budget on the extraction")
gives what else was tried and what it moved.

## Layout

The array, `ciera_array`, is drawn by one Magic script, `layout/ciera_array.tcl`, from the kit's device
generators, and `make layout` writes `build/layout/ciera_array.gds` with our own capacitance extraction,
`build/layout/ciera_array.spice`, in which our script merges parallel fingers (216 MOSFETs against the 2,276 fingers
that LVS extracts, each merged one carrying its fingers' mean junction areas) and couplings under 3 fF between two nets are taken to VSS at both ends, so every net keeps
its capacitance (693 capacitors). The inductors, bias, buffer and sequencer stay schematic. The array's own
configuration, `signoff/ciera_array.toml`, judges the drawing with its wiring resistance as well, which
signoff extracts itself (about 63,000 resistors).

![The drawn array](doc/ciera_array.png)

One core cell is placed four times around the centre, mirrored about both axes, so every core is the same
device and its tank nodes reach the ring at the inner corner. The tank is drawn as the radio-frequency net
that it is. Each side's capacitors (bank halves, fixed MIM and varactor coupling MIMs) sit in one column, and a metal 5 plane over the column takes every top plate through metal 4 bars and via4 arrays in
the gaps between the units; the inductor pin lands on the plane at the middle of its capacitors. The axis strip
between the P and N columns holds what joins P to N: the bank switches, each with its plates bridged to it on
metal 3, the fixed MIMs' ground bridge and the varactors, every P branch the mirror of its N branch. The
cross-coupled pair is four rows up the axis in ABBA order, each one device of 48 fingers of 2.5 um with a dummy
finger at each end in the same diffusion, whose drains go straight up to a metal 4 and 5 stripe on their own
side's plane. The tail is two rows of 50 fingers below on a metal 4 ground plane, with two 1.5 um metal 3
risers to the pair's sources. The bias, hold, kick and bank drivers carry no tank current; they are rows of
generated devices in a control cell above the tank, wired by the script's `build` procedure (each terminal on
metal 2 into the channel beside its row, one metal 3 trunk a net, metal 4 spines), which is written for that
cell's rows and used nowhere else. Their lines reach the tank's axis strip on metal 4.

The four ring links are one cell, turned to run from the core before them in the ring to the one after, so
every link is drawn and fed alike. Each link's edges carry the same bands as a core's inner corner (P on metal
4, ground on metal 3, N on metal 5), and its P and N switches, 48 fingers of 2.5 um each, sit across the link
between them with their gate line on metal 1 and 2, its decoupling MIMs and its bleeder above. The shared
nets cross the array on metal 5 straps beyond the cores' outer edges, each labelled along its length; VSS's
strap is 6 um wide.

The array covers 398,888 um2 (378.9 by 1052.8 um, 0.40 mm2, against 0.70 mm2 for the first drawing). Each tank node carries
616 fF (P) and 586 fF (N) of extracted wiring capacitance in our merged extraction, Magic's metal 4 over the
MIM area included; P's is larger because P reaches the ring on a metal 4 strap along the core's lower edge and
N on metal 5.

High-current paths, per core unless stated, with the least width and via count along each and the kit's
average-current limits at 90 C (metal 1 and 2: 2.8 mA/um; metal 3 and 4: 6.8 mA/um; metal 5: 10.17 mA/um;
via: 0.29 mA; via2 and via3: 0.48 mA; via4: 2.49 mA a cut; metal 5 carries 22.34 mA/um rms):

| Path | Current | Least drawn width and vias | Kit's limit there |
|---|---|---|---|
| Tail sources to the ground plane, each of two rows | 2.5 mA | 156 via, 405 via2 and via3 a row | 45 mA (via) |
| Ground plane to the ground strap, strap to the outer rail | 5 mA | 612 via3; metal 3 strap 3 um; 84 via3 and 6 via4 to the rail | 20.4 mA (strap), 14.9 mA (via4) |
| Outer ground rail, metal 4 and 5 | 5 mA | 6 um each | 40.8 and 61 mA |
| Pair sources to the tail's drains, each of four rows | 1.25 mA average, 2.5 mA peak | 56 via and 12 via2 a row; two metal 3 risers of 1.5 um | 5.8 mA (via2), 20.4 mA (risers) |
| Pair drains to the tank, each of four rows | 1.25 mA average, 2.5 mA peak | 48 via, 110 via2 and via3, 28 via4 a row; metal 4 stripe 3.5 um | 13.9 mA (via) |
| Tank's circulating current, each side | 20 mA peak, 14 mA rms (0.78 V at 2.49 GHz, tt) | metal 5 plane 26.5 um; 102 via4 to the capacitors | 592 mA rms (plane) |
| Ring link straps, each terminal | estimated under 7 mA peak while cores start apart (1 V over the switch's 150 ohm), near 0 locked | metal 2 to 4 strap 0.94 um with 118 to 122 via2 and via3; N's landing pads 4 via4 | 15.4 mA (strap), 10 mA (pads) |
| Ring link gate line between its two switches | about 1.3 mA peak at f0 (0.39 V a side on 0.22 pF of gate) | metal 1 and 2, 0.4 um each | 4.9 mA rms |
| VSS across the array, two cores on each strap | 10 mA | metal 5 strap 6 um | 61 mA |

The currents are the design's (tail 5 mA a core) and the tank amplitude of the array bench at tt with the
resistance extracted; the widths and via counts were counted in the GDS of this drawing. The diffusion
contacts that the generators draw are not in the table.

## Getting started

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic and Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off command. The array's picture (`make layout-picture`)
needs KLayout's Python module. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make        # places and routes the sequencer, draws the array and runs the wake-up at typical
make test   # unit tests, then signoff run on each configuration in signoff/
```

`make layout` draws and extracts the array alone. `make modes` and `make crossings` run the mode-change bench
and the corner crossings outside CI, each judged by its own configuration under `benches/`, and print every
row, misses too.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V for logic, switch gates, varactor wells, bias and buffer |
| VTANK | supply | 0.95 to 1.05 V at the four inductor centre taps; carries all tail current |
| VSS | ground | common ground and substrate |
| IREF | input | 50 uA sunk from an outside reference, present and settled before PD falls; opened in power-down |
| PD | input | power-down, active high, asynchronous; its release starts the wake-up |
| CORES[1:0] | input | 00 runs core 0; 01 runs cores 0 and 1; 10 and 11 run all four |
| BANK[2:0] | input | capacitor bank code common to every core; code 0 is the highest frequency |
| VTUNE | input | varactor control, 0 V to VDD; frequency falls as VTUNE rises |
| CLK | input | 200 MHz sequencer clock; it may keep running in power-down |
| READY | output | timed flag, high from the tenth clock edge after PD falls; a change of CORES that changes the number of running cores drops it at the third edge and raises it at the eleventh |
| LOP, LON | output | CML buffer outputs into the divide-by-two input stage |

READY is a count of clock edges, not an amplitude detector, so it is only valid with IREF present and settled
before PD falls.

## How it works

Each core is an nfet_01v8_lvt cross-coupled pair on a 5 mA nfet_01v8 tail, with a centre-tapped 2.5 nH
inductor to VTANK, a 3-bit MIM bank and a pfet_01v8 varactor pair. The varactor is coupled to the tank through
3.65 pF of MIM, its gates sit at VG (about VDD/3) and its well near VDD, so it stays in inversion and the
frequency falls monotonically with VTUNE. The ring's switches (W/L = 800) have their gates at VDD and conduct
only while both terminals sit a threshold below it, so their coupling resistance is taken over the cycle.

The sequencer counts clock edges after PD falls. As PD falls, the cores' supply bleeders turn on and a fast
copy of the VG divider starts to drive VG, which it holds until READY. At the second edge the bias, the
buffer bias and the precharge come on. The bias multiplies IREF's 50 uA by four into a mirror diode at the
tails' current density, and PRE copies 3 mA from that diode through cascoded mirrors into a diode replica of
the tail. At the third edge the enabled tails and links are switched in. Every core's enable edge kicks its
P node through a small MIM, so all cores start from the same state, and each core holds its varactor gates at
VG until that edge. PRE falls at the fifth edge, leaving the mirror to hold the tails within 1 % of their
final current (3.3 % in the mismatch samples), and READY rises at the tenth. A change of CORES that changes the
number of running cores drops READY and raises PRE at the third edge after it, applies the new enables at the
fourth and raises READY at the eleventh. CORES 10 and 11 both run four cores, and a change between them leaves
READY high.

## Files

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: ciera_core, ciera_ring, ciera_ind, ciera_bias, ciera_buf, and the levels above, ciera_array and ciera_top |
| `rtl/`, `flow/`, `syn/`, `mk/` | the sequencer, its OpenROAD flow script with its constraints and measurement, and the writer of the routed netlist as kit-cell SPICE with the routed wires' capacitance |
| `model/` | the Verilog-A model of the four cores and the ring |
| `benches/` | ngspice decks, one a bench, the model bench's decks, the sequencer's testbench and reset test, the bench library (reference source, divider load, tank noise, stimulus), and the configurations of the mode-change and crossing runs outside CI |
| `ciera_measure/` | measurements in Python: raw files, frequency, amplitude and phase from zero crossings, R_eq over the cycle, the resistor-calibrated phase pull, device voltages, the model bench with its pair fit and Leeson estimate, and the logic bench's runner |
| `signoff/` | the sign-off configurations, the locked limits (a copy, never edited), the pending list, and under `cells/` the drawn array's and the sequencer's cell entries that every configuration includes |
| `tests/` | unit tests of the measurements; `cases/` holds the small inputs that the project writes, `faults/` the planted faults |
| `layout/` | the array's Magic script, our extraction script and the picture script |
| `doc/` | the datasheet with its plots and the script that draws them, the design review table, the design failures and the array picture |
