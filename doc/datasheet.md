# CIERA datasheet

CIERA is a 2.44 GHz LC oscillator hard macro in SKY130 for the local oscillator of a low-power 2.4 GHz radio.
Four NMOS cross-coupled cores share one bank code and one VTUNE, and a ring of nfet_01v8_lvt switches couples
like nodes of adjacent enabled cores, so the cores that run are locked in phase. One, two or four cores can
run, which trades current for phase noise. From power-down, the macro is locked and READY is high within
60 ns of PD falling. A CML buffer on core 0 drives the radio's divide-by-two input stage.

Every figure below names its source: the schematic with the kit's SKY130 models, our extraction of the drawn
array (the four cores and the ring; the bias block, buffer, sequencer and inductors are schematic), or the
Verilog-A model with its Leeson estimate. The runs are those of `signoff run signoff/ciera.toml` in the CI run
that the README's results table names.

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
| READY | output | high from the tenth clock edge after PD falls or CORES changes |
| P0, N0 to P3, N3 | inductor | tank nodes, one inductor between each pair |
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
CORES while awake drops READY, raises PRE, applies the new enables at the next edge and repeats the count from
the third edge.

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
switches see at twice the carrier. A run outside CI with k = 0.5 and Q = 8 at tt still met the wake-up rows
(46.8 ns, 0.45 deg between cores at READY), but the ring then pulled like 141 ohm instead of 39 ohm, so a
spiral with weaker coupling should be simulated with the macro before it is used.

## Area

The drawn array (four cores and the ring) covers 699,935 um2. The bias block, buffer and inductors are not
drawn yet. The sequencer, placed and routed by the flow on sky130_fd_sc_hd, is listed below.
