# CIERA datasheet

CIERA is a 2.44 GHz LC oscillator hard macro in SKY130 for the local oscillator of a low-power 2.4 GHz radio.
Four NMOS cross-coupled cores share one bank code and one VTUNE, and a ring of nfet_01v8_lvt switches couples
like nodes of adjacent enabled cores, so the cores that run are locked in phase. One, two or four cores can
run, which trades current for phase noise. From power-down, the macro is locked and READY is high within
60 ns of PD falling. A CML buffer on core 0 drives the radio's divide-by-two input stage.

Every figure below names its source: the schematic with the kit's SKY130 models, our extraction of the drawn
array (the four cores and the ring) with the bias block, buffer and inductors as schematic and the sequencer as
the flow's routed netlist, or the Verilog-A model with its Leeson estimate. The runs are those of
`signoff run signoff/ciera.toml` in the CI run that the README's results table names.

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 1.62 to 1.98 V |
| VTANK | 0.95 to 1.05 V |
| Temperature | -40 to 85 C |
| IREF | 50 uA sunk by an outside reference, present and settled before PD falls |
| CLK | 200 MHz, may keep running in power-down |
| Load on LOP, LON | the divide-by-two input stage (the benches use a kit-cell input pair) |
| Inductors | four, outside the macro, one a core (see below) |

The corners that the figures were taken at are tt (1.8 V, VTANK 1.0 V, 27 C), ss_cold (slow devices, high
resistors and capacitors, 1.62 V, VTANK 1.05 V, -40 C), ff_hot (fast, low, 1.98 V, VTANK 1.05 V, 85 C) and
ss_hot (slow, high, 1.62 V, VTANK 0.95 V, 85 C).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | logic, switch gates, varactor wells, bias and buffer |
| VTANK | supply | the four inductor centre taps; carries all tail current |
| VSS | ground | common ground and substrate |
| IREF | input | 50 uA reference current; opened in power-down |
| PD | input | power-down, active high, asynchronous; its release starts the wake-up |
| CORES[1:0] | input | 00 runs core 0; 01 runs cores 0 and 1; 10 and 11 run all four |
| BANK[2:0] | input | capacitor bank code common to every core; code 0 is the highest frequency |
| VTUNE | input | varactor control, 0 V to VDD; the frequency falls as VTUNE rises |
| CLK | input | sequencer clock |
| READY | output | high from the tenth clock edge after PD falls; a change of CORES that changes the number of running cores drops it at the third edge and raises it at the eleventh |
| P0, N0 to P3, N3 | inductor | tank nodes of the drawn array, one inductor between each pair with its centre tap on VTANK (inside `ciera_top` in simulation) |
| LOP, LON | output | CML buffer outputs |

## Wake-up

The sequencer counts rising CLK edges after PD falls. A clock gate with PD is the only cell on CLK, so nothing
toggles in power-down.

| Edge after PD falls | Event |
|---|---|
| 2 | bias, buffer bias and tail precharge on (BIASEN, BEN, PRE) |
| 3 | the enabled cores' tails and links on (CEN, RE); each enable edge kicks its core's P node |
| 5 | precharge off (PRE falls) |
| 10 | READY rises |

With PD released up to one period before an edge, READY rises at most 50.5 ns after PD falls. A change of
CORES that changes the number of running cores passes a two-flop synchroniser: READY falls and PRE rises at the
third edge after the change, the new enables come at the fourth and READY rises at the eleventh. CORES 10 and 11
both run four cores, and a change between them leaves READY high.

READY is a count of clock edges, not an amplitude detector. It is valid only when IREF is present and settled
before PD falls. If IREF is missing or still settling, READY rises at the tenth edge over cores that have not
started.

## Inductor

The macro expects a centre-tapped differential inductor on each core, with the centre tap on VTANK.

| Parameter | Value the macro was designed with |
|---|---|
| Differential inductance | 2.5 nH |
| Q at 2.44 GHz | 10 (R_p = 383 ohm differential) |
| Coupling of the two halves | k = 0.8, as in a two-turn symmetric spiral |
| Series resistance of each half | about 1 ohm (VTANK drop at 2.5 mA) |

The halves' coupling sets the tank's common-mode inductance (0.14 nH a node at k = 0.8), which the ring's
switches see at twice the carrier. A run outside CI with k = 0.5 and Q = 8 at tt, on the first drawing of the
array, still met the wake-up rows
(46.8 ns, 0.45 deg between cores at READY), but the ring then pulled like 141 ohm instead of 39 ohm, so a
spiral with weaker coupling should be simulated with the macro before it is used.

## Performance

Four cores, bank code 4, mid VTUNE, unless a row says otherwise. Each figure is the worst over the four
corners, with the corner where it fell. "Extracted" means our extraction of the drawn array with the other
blocks as schematic, "model" the Verilog-A model and its Leeson estimate.

| Figure | Limit | Value | Source and run |
|---|---|---|---|
| PD falling to READY | 60 ns at most | 47.06 ns | extracted, wakeup, ss_hot |
| Amplitude at READY against final | 10 % at most | 0.18 % | extracted, wakeup, ss_cold |
| Phase between cores at READY | 5 deg at most | 0.43 deg | extracted, wakeup, ss_cold |
| Phase between cores, steady state | 5 deg at most | 0.44 deg | extracted, wakeup, ss_cold |
| Frequency at READY against final | 1000 ppm at most | 81 ppm | extracted, wakeup, ss_cold |
| Frequency at code 4 | 2.40 to 2.48 GHz at tt | 2.450 GHz | extracted, wakeup, tt |
| Lowest frequency reached | 2.40 GHz at most | 2.287 GHz | extracted, tuning, ff_hot |
| Highest frequency reached | 2.48 GHz at least | 2.551 GHz | extracted, tuning, ss_hot |
| Least overlap of adjacent codes | 0 at least | 26.9 MHz | extracted, tuning, ss_cold |
| Differential swing into the divider, 1, 2 and 4 cores | 300 mV at least | 483 mV | extracted, swing, ff_hot |
| Power, four cores | 35 mW at most | 26.9 mW | extracted, swing, tt |
| Power-down current, CLK running | 5 uA at most | 0.57 uA | extracted, pdcur, ff_hot |
| Largest voltage across a 1.8 V device | 1.98 V at most | 1.93 V at tt, 2.057 V at ff_hot | extracted, wakeup and swing; open at ff_hot |
| Model amplitude against the transistors | 15 % at most | 12.5 % | model and extracted, model, ss_cold |
| Phase noise at 1 MHz, one core less four | 4.5 dB at least | 6.02 dB | model estimate, model, ss_cold |
| Phase noise at 1 MHz, one core | -117 dBc/Hz (stretch) | -119.7 dBc/Hz | model estimate, model, ff_hot |
| Phase noise at 1 MHz, four cores | -123 dBc/Hz (stretch) | -125.7 dBc/Hz | model estimate, model, ff_hot |
| Tank Q, resistance extracted | 8 at least (our own) | 8.28 | array with its wiring resistance, tankq, ff_hot |

The wake-up, phase and precharge figures also hold in eight fixed-seed mismatch samples at tt and at ss_cold
(README, results). The largest device voltage is 1.93 V at tt but 2.057 V at ff_hot, on wake-up edges where
VDD itself equals the 1.98 V limit, and above 1.98 V in steady state there too (the cores' varactor hold
lines). That row is open.

## Current at each core count

Mean supply currents in steady state at tt (1.8 V, VTANK 1.0 V), from the swing bench on the extracted array.
The IREF pin adds 50 uA. VTANK carries the tails' current, VDD the bias, buffer, dummies, bleeders and logic.

| Cores | VDD | VTANK | Power |
|---|---|---|---|
| 1 | 3.63 mA | 4.60 mA | 11.2 mW |
| 2 | 3.96 mA | 9.20 mA | 16.4 mW |
| 4 | 4.67 mA | 18.42 mA | 26.9 mW |

At ff_hot four cores take 5.15 mA from VDD and 19.84 mA from VTANK (31.1 mW). In power-down the whole macro
takes 0.57 uA at ff_hot with CLK running.

## Frequency at READY

READY rises 47 ns after PD falls. By then the four cores run within 100 ppm of their final frequency at every
corner. With code 4 and mid VTUNE, the final frequency is 2.450 GHz at tt, 2.410 GHz at ss_cold, 2.492 GHz at
ff_hot and 2.374 GHz at ss_hot (extracted, wakeup). The bank and VTUNE bring every corner into the band.

## Phase noise

Phase noise is an estimate. ngspice has no periodic noise analysis, so the model bench takes the noise factor
from `.noise` of a biased core at 13 points of its swing, weighted over the cycle, and puts it into Leeson's
equation (the multicore oscillator thesis, equation 4.3) with the model's amplitude and the tank's loss. Two and
four cores gain from the coupling, less the penalty of equation 5.1 and above the bandwidth of equation 5.2 of
the same thesis, with R_eq of the ring switch along a core's own waveform and the spread of the cores'
frequencies from a seeded mismatch run.

| Figure at 1 MHz (estimate) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| One core | -120.1 | -120.7 | -119.7 | -119.8 dBc/Hz |
| Two cores | -123.1 | -123.8 | -122.7 | -122.8 dBc/Hz |
| Four cores | -126.2 | -126.8 | -125.7 | -125.8 dBc/Hz |
| Noise factor F | 9.9 | 9.7 | 10.2 | 8.1 |
| Tank R_p, Q | 358 ohm, 9.2 | 352 ohm, 9.2 | 366 ohm, 9.2 | 340 ohm, 9.0 |
| R_eq of a ring switch | 35 ohm | 115 ohm | 22 ohm | 80 ohm |
| Coupling bandwidth | 696 MHz | 205 MHz | 1130 MHz | 284 MHz |

The noise factor is 8 to 10, well above the plan's 2.5, because the tail's noise reaches the tank once the
pair has switched. The coupling penalty is under 0.001 dB at every corner,
so four cores keep the full 6.0 dB.

## Model

The Verilog-A model (`model/ciera_osc.va`) has four parallel tanks with the inductance of `ciera_ind` and the
capacitance and loss of the whole tank at the code, each with a negative conductance fitted to the pair's DC
current against its differential voltage, and the ring's like nodes coupled through R_eq. Its amplitude reads
1 to 13 % below the transistors' (0.6 % at ff_hot, 12.5 % at ss_cold). A study on the first drawing of the
array found the pair giving 7.5 % (tt) to 13.5 % (ss_cold) more current at 2.44 GHz than its DC curve, as the
tail's common node swings at twice the carrier.

## Sequencer

The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd with a slow (ss, -40 C, 1.60 V) and a
fast (ff, -40 C, 1.95 V) corner and a 5 % derate. It is routed with no violations on a 39.5 um square die,
with 1.758 ns of setup and 0.539 ns of hold slack at the slow corner and 4.137 ns and 0.204 ns at the fast.
The clock gate is the only cell on CLK, and the clock tree is rooted after it. The benches simulate the
flow's routed netlist as kit transistors with each net's extracted capacitance.

## Area

The drawn array (four cores and the ring) covers 398,888 um2 (378.9 by 1052.8 um). The sequencer's die is 1,560 um2. The bias
block and buffer are not drawn, and the inductors are outside the macro.

## Plots

![Wake-up](wakeup.png)

![Tuning](tuning.png)

![Phase noise estimate](phase_noise.png)

![The drawn array](ciera_array.png)

`python3 doc/plots.py --run "..."` draws the first three from the run folders of `signoff run
signoff/ciera.toml`, and each names its run. The array's picture comes from `make layout-picture`.
