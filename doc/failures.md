# Design failures

Each entry is a failure met while building CIERA, with its cause and the fix that went in.

## Sequencer cells missing from the simulated netlist

The first whole-macro wake-up stopped at "unknown subckt" on the sequencer's clock gate. signoff supplies the
kit's standard cells that a deck or a listed cell instantiates by name, but the sequencer's netlist is included
as it is, so the cells inside it were never defined. The netlist generator now appends the subcircuits of the
kit cells that the netlist uses, copied from the kit at build time into `build/seq/`.

## Wake-up waveform of 730 MB

With ngspice's default of saving every vector, one 120 ns wake-up run wrote 730 MB, nearly all of it the
internal body nodes of the sequencer's transistors. The benches now save only the terminal nodes of the analog
blocks' 1.8 V devices, listed by `ciera_measure.savelist` from the cells at build time, plus the few pins that
each figure needs.

## Tank runs at 4 to 8.6 GHz

The first tank had no fixed capacitance and ran far above band, because the devices add only about 0.4 pF a
node. About 1.8 pF of fixed MIM a node now sets code 0 near 2.66 GHz.

## Tail in triode with a small pair

A 40/0.15 pair needed about 0.83 V of V_GS, which left the tail at 0.12 V against a V_DSAT of 0.20 V at
ss_hot and gave 3.4 mA. The pair is now 240/0.15.

## Bank switch gate over 1.98 V

The plates of a bank bit that is on dip 26 to 30 mV below VSS at 2 f0, so a switch gate at VDD saw 2.00 to
2.01 V at ff_hot. The gate is now fed through a series resistor with a bleeder and sits about 0.2 V below VDD.
The bank's inverters run from their own dropped supply, and the varactor well sits on a fed and bled copy of
VDD, for the same reason.

## Varactor span short at ss_cold

At low VDD and cold the varactor's inversion step sits near the top of VTUNE, and the first cut covered 2.3 %
against a 2.4 % bank step (0.84 MHz of overlap). A larger varactor (170 um), a larger coupling capacitor
(3.65 pF) and a smaller bank unit (8.35 um) give 27.6 MHz.

## Bank inverters leak in power-down

Nine minimum-length inverters a core leaked 186 nA at ff_hot. At L = 0.5 um they leak 0.4 nA; they were then
widened so that a code change settles within 20 ns at ss_cold.

## Precharge too slow with 1 mA

The plan's 1 mA into a fifth-size replica cannot charge four tail gates (10 to 20 pF with the line) in one
clock period. The precharge now copies 3 mA from IREF through a PMOS mirror into a replica of 60 diode units.

That replica ran 17 % high in tail current at ff_hot and 7 % low at ss_cold, because neither copy saw the drain
voltage of the device that it copied. The NMOS copy's drain sits at VDD less a PMOS diode, and the PMOS output's
drain sits at the replica's VGS, so both errors moved with VDD. The PMOS mirror is now cascoded at wide swing.
The NMOS copy and the replica each get a cascode at one density from a common bias diode, so they sit at one
drain voltage and their channel-length modulation cancels. At DC the replica's VGS is now within 3 % of tail
current of the mirror diode's at every corner (+3.0 % at ff_hot, -2.7 % at ss_cold). The wake-up reads the
tail current as the mirror takes the line over (precharge_err_pct): 0.4 to 1.4 % at the four corners and
2.8 % at worst in the eight ss_cold mismatch samples.

## Line pulled down as PRE falls

The replica's source was cut before the line switch opened, so the replica drained the line by 28 mV. The
source now follows PRE two gates late.

## Delay cell stops ss_cold runs

The kit's dlygate4sd3_1 stopped ngspice at ss_cold ("Dsub is negative" in its hvt model). Two inv_1 cells
stand in its place.

## Short PMOS switches leak in power-down

The VG and IREF switches at L = 0.15 um leaked 0.9 and 0.6 uA at ff_hot. At L = 0.5 um the bias block takes
0.11 uA.

## Ring switch too weak at ss_cold

At W/L = 300 the switch's R_eq was about 410 ohm at ss_cold, where its gate sits at 1.59 V and it conducts
only near the tank's trough. It is now W/L = 800 (R_eq 142 ohm at ss_cold).

## Ring gate line 240 mV low

A buf_2 (about 2.4 kohm) feeding a 100 uA bleeder left the line far below VDD and slow to settle. The lines
are driven by buf_16 and the bleeder takes 50 uA.

## Slow lock from a noise start

The first whole-macro wake-up at tt locked four cores 35 ns after they reached full swing, because they grew
from their own noise into a ring mode with neighbours 90 to 145 degrees apart. The phase at READY was 158
degrees. Each core's CEN edge now kicks its P node through a 3 um MIM, so every core starts the same way. The
phase at READY is now under 0.1 degree.

## Varactor gates far behind the tank

The VG line carries eight varactor gates (about 35 pF behind 5.5 kohm each), and its 2.7 kohm divider settled
it over tens of nanoseconds. The tank reached full swing with the gates near 0 V, and the varactor saw 2.25 V
gate to well. Each core now holds its gates at VG until its CEN rises, and PRE adds a 50 ohm divider of the same
ratio.

## VG jumps to 1.5 V as PRE falls

The fast divider's top and bottom switches opened together, and the bottom one opened first, so VG was pulled
toward VDD for a moment. The bottom switch now closes first and opens last, gated by PRE and its delayed copy.

## VG divider node pulled below VSS

The weak divider's 80 um PMOS switch dumped its turn-on charge into the top node, which fell 0.3 V below VSS
and put 2.1 V across the switch at tt. The switch is now 20 um and the node carries 1 pF.

## Coupling check 57 % off

R_eq from equation 5.15 read 33 ohm at tt against 77 ohm by phase pull. These changes were recorded at tt:

| Attempt | Change | R_eq (ohm) | R_pull (ohm) | phi (deg) | agree_pct |
|---|---|---|---|---|---|
| 0 | uncoupled inductor halves, codes 5 and 4, zero-crossing phase | 32.8 | 76.5 | 4.3 | 57.1 |
| 1 | inductor halves coupled, k = 0.8 | 33.4 | 38.5 | 2.2 | 13.2, phi too small to trust |
| 2 | k = 0.8, codes 6 and 1, phase of the fundamental, exact two-tank pull formula | 34.6 | 43.2 | 12.2 | 20.0 |
| 3 | as 2 with a 96 um switch | 44.6 | 53.0 | 15.1 | 16.0 |
| 4 | pull calibrated on resistor-coupled pairs, codes 5 and 1, row judged on reff_ohm (40.0 ohm) | 33.6 | 39.1 | 9.6 | 2.2 (14.1 on R_eq) |

The uncoupled halves put the tank's common-mode resonance near 2 f0, so the switch's own 2 f0 current raised a
2 f0 difference between the cores, which its g1 term mixed back to the fundamental. Zero crossings also read
0.5 degree of the phase from the cores' unequal third harmonics. With k = 0.8 (a two-turn symmetric spiral)
equation 5.15 still reads about 15 % low, and the pull formula reads 8 % high even with a plain 40 ohm resistor
in place of the link, from the pulled core's amplitude change. Attempt 3 was not kept, because it raised R_eq
by a quarter everywhere. Up to attempt 3, CI read the row at 19.9 % at tt and 11.9 to 22.7 % over the four
corners, so it was met at two of them.

The pull is now calibrated in the same deck. Three more pairs of the same cores at the same codes, each core
with its own reference, two open links and 140 fF a node, are coupled by plain resistors between like nodes at
0.6, 1 and 1.6 times the expected pull. For these pairs R/sin(phi) is nearly constant (within 1.2 % at every
corner and 0.02 % at tt), and the switch's pull is read from that curve at the switch pair's own phase. The
formula reads 7 to 9 % high on the middle resistor at every corner, so the calibration removes most of the old
gap. The bank codes now follow the corner, so that phi stays near 10 degrees.

Against the calibrated pull, R_eq still reads 14 to 19 % low at tt, ss_cold and ff_hot, and 4 % low at ss_hot.
The switch's own current raises harmonics of the node difference on the tanks: its 2 f0 part is 12 % (ss_cold)
to 39 % (ff_hot) of the fundamental and its 3 f0 part 13 to 19 %, where the resistor pairs carry under 1 mV at
2 f0. g(t) mixes these back to the fundamental, and equation 5.15 leaves them out because it takes the
difference as a pure sideband of the fundamental. reff_ohm keeps them and reads 2 to 7 % high, so the row
judges reff_ohm and is met at every corner. These figures are from `signoff sim` runs of the rcouple bench,
not yet from CI:

| Corner | Codes | phi (deg) | R_eq (ohm) | reff (ohm) | Calibrated pull (ohm) | Formula on the middle resistor | agree_pct (reff) | R_eq against the pull |
|---|---|---|---|---|---|---|---|---|
| tt | 5, 1 | 9.62 | 33.6 | 40.0 | 39.1 | +8.4 % | 2.2 | -14.1 % |
| ss_cold | 4, 3 | 9.41 | 114.6 | 150.3 | 140.9 | +8.8 % | 6.7 | -18.7 % |
| ff_hot | 7, 0 | 9.64 | 21.3 | 25.8 | 25.1 | +7.2 % | 2.9 | -15.1 % |
| ss_hot | 5, 3 | 11.44 | 83.6 | 93.2 | 87.4 | +8.1 % | 6.6 | -4.3 % |

The switch pair runs 0.3 % (ss_cold) to 0.9 % (ff_hot) below a resistor pair at the same phase, because the
switch's channel loads both of its nodes while it conducts. That lowers the switch pair's C times its
free-running detuning by about as much, so the calibrated pull reads up to about 1 % low. The bench prints the
shift as load_shift_ppm and does not correct it.

## Noise step on the clock's breakpoints

A 50 ps noise step put trrandom's breakpoints on the clock's edges at 1.25 ns and ngspice stopped with
"timestep too small". The step became 40 ps, which never meets an edge of the 200 MHz clock, and later 80 ps,
which does not either and halves the breakpoints: the swing run at tt took 30 % less CPU time with its
figures within 0.3 %. It is now 164 ps (CI over its CPU budget on the extraction).

## PRE lifted above VDD

The line switches' gates (about 0.5 pF) coupled the tail line's steps back into PRE, which the sequencer drives
through a buf_2, and lifted it 0.19 V above VDD at tt. The bias block now buffers PRE with a buf_8 and drives
PRE_B with an inv_8.

## Fast VG switch leaks 4.4 uA

The first fast VG switch, a 100/0.15 PMOS, leaked 4.4 uA at ff_hot and took the power-down current to 4.3 uA. At
300/0.35 it leaks tens of picoamperes with about the same on-resistance, and the macro takes 0.14 uA.

## Sequencer netlist taken for a missing schematic

`signoff run` looked for `ip/ciera_seq.sp` for every row that runs at all corners, because the library's
schematic pattern covered the sequencer too. Its configuration entry now names the generated netlist as its
schematic.

## Mode change read as two events

Going from two cores to four moves both CORES pins at once. The measurement took the two crossings as two
events 0.1 ns apart and failed on the first. Crossings of the two pins within 2 ns are now one change.

## Device voltage at ff_hot (open)

At ff_hot, switching steps carried several nodes 0.1 to 0.15 V past the rails: the varactor well's feed when the
varactor gates were brought to VG, the IREF pin when its isolation switch closed, and logic lines in the bias
block (PRE_B, CEN) that drive large switch gates. The worst was 2.10 V. The well, the IREF pin, the start kick
and the fast VG string are mended (entries above), and the worst is now 2.06 V.

What remains are bumps of 5 to 80 mV on the bias block's logic lines (PRE_D, PRE_B, BEN_B, BIASEN_B, CEN and
the fast VG drivers). A kit gate's output moves a few tens of millivolts the wrong way through its own Miller
capacitance as its input starts to switch, and the large switches that it drives feed the line's steps back
into it. At VDD = 1.98 V any such bump on a line at VDD, or dip on a line at VSS against a PMOS bulk at VDD,
breaks the row. CEN comes straight from the sequencer's output buffers and bumps 10 mV as the tail switches
close. The fix in view is a dropped, decoupled supply for the bias block's drivers and for the wells of the
switches that they drive, as the cores' bank logic already has, and buffers on that supply for CEN.

A second attempt put the bias block's drivers on a dropped, decoupled supply (VDD through about 390 ohm, 7 pF,
bled on SLEEP, 60 to 100 mV below VDD while awake), with the wells of the switches that they drive on it and
CEN re-driven from it. Every logic line of the bias block came under 1.98 V, and the worst fell to 1.995 V with a
nor2_2 on the fast VG string's PMOS gate. That driver's slow edge kept the string on for 20 ns after READY and
took the power at tt to 37.5 mW, and with a nor2_8 the NMOS that lifts the string's top read 2.085 V, its gate
carried 0.21 V above the dropped supply through the channel. The attempt was not kept, because it left the row
further from its limit. The next step is that NMOS's gate through a low-pass from the dropped supply, or its
turn-off earlier in the PMOS gate's fall.

With the benches on the extracted array the worst is 2.061 V at ff_hot (wakeup), and four places sit within
15 mV of it: the bank's bias switch of a bit that is on, whose drain (the bit's bias node) dips 0.14 V below
VSS as CEN starts the core while its gate sits near VDD (2.061 V); the NMOS that lifts the fast VG string
(2.057 V); PRE_B on the line switch's dummy (2.056 V); and the varactor gates' hold line in each core, 70 mV
above VDD as CEN rises (2.051 V).

The third attempt went after the largest of these. In the drawn core the kick line, which falls by VDD as CEN
starts the core, ran on a metal 4 spine beside the spine of BIAS2 for the whole height of the core, 18 fF
against the bias node's 0.2 pF, and the tail line sat on its other side. The core's layout script now runs the
kick spine between the VSS and VDD spines, each plate bias spine between its own two plates, whose swings
cancel on it, and the tail line alone at the core's right edge. The largest coupling to a bias node is now
10 fF, to SLEEP, and the bias node's dip as CEN starts the core is under 2 mV; its largest is 13 mV as SLEEP
falls, while the gate still sits at VDD, and the bias switch reads 1.992 V. A first try put the kick spine at
the right edge too: its trunk then crossed the N half, 5 fF against the 18 fF kick capacitor on P, and the
weaker kick left the cores 1.06 deg apart at ss_cold against 0.33 deg (0.23 deg now).

The wake-up at ff_hot on the new extraction reads 2.057 V, from the NMOS that lifts the fast VG string (its
gate carried 77 mV above VDD by its own source as the string comes up), then PRE_B on the line switch's dummy
(2.056 V, the Miller step of its inv_8 as PRE_D rises), the varactor hold lines (2.048 V), RD on the line
switch (2.046 V), the varactor well and the bank gate bleeder nodes as VG rises (2.035 V), and the PMOS
switches on VGTOP and REF as BIASEN_B falls (2.028 V). In all 123 devices pass 1.98 V, and nearly every logic
line in the analog blocks (CEN, CEN_B, BIASEN_B, PRE_LATE, VGF_TAP, READY) passes VDD by 1 to 20 mV on its own
edges.

Analysis: at ff_hot the limit equals VDD, so a node driven to a rail may not pass it by a millivolt, and the
blocks hold some twenty such lines that do. The second attempt moved the bias block's logic to a dropped
supply and still read 1.995 V at its best, with the power at 37.5 mW; the kicks that remain come from the
switches' own gate and channel charge, which a stiffer driver halves and never removes. The row stays open with
2.057 V after three recorded attempts.

## Line dropped as PRE fell

With the replica matched, the wake-up at tt still left the line 7 mV (6 % of tail current) low just after PRE
fell. The 200 um line switches dumped their channel charge into it and coupled the replica's fall through
their overlap. At 40 um the dip went, but at ss_cold the line was 3 % short when PRE fell, because the starting
cores pull on the tail gates through the switch. The switch is now a 200 um NMOS alone, the line never being
within 0.7 V of VDD, with a half-size dummy on the line that takes back its channel charge as PRE falls. Its
PMOS half had pulled PRE_B 76 mV below VSS as CEN dropped the line. The PMOS cascode bias first ran at 100 uA
and took 8 ns to settle at ss_cold; it now runs at 200 uA.

## VG short at CEN and moving after READY

At ss_cold the fast VG divider settled the held varactor gates at 0.385 V against the slow divider's 0.51 V, and
when PRE fell the released gates pulled the line lower still. Core 0 then drifted by 0.31 % after READY. The
two dividers used different poly and counted their switches in their ratios, the fast one's top and bottom
switches opened a few gate delays apart, and PRE came only about 3 ns before CEN at ss_cold.

The fast divider is now a copy of the slow one at 1/76 of its resistance, three equal units of the same poly
hanging from VDD through a PMOS at the same current density, so the two ratios agree within 1 mV at every
corner. It reaches VG through a tap switch that carries no DC current and opens before the string does. It
runs from the fall of PD, about 12 ns before CEN, until READY, so the gates that CEN releases behind 5.5 kohm
keep settling towards the right level. The first fast divider held only until PRE fell and left 1150 ppm at
ss_cold. When the tap opened at READY its channel charge dropped VG by 10 mV, which took 100 ns to return;
half-size dummies on VG now take that charge back.

## Varactor well kicked above VDD

The varactor well and the bank logic supply rest at VDD in power-down, and their bleeders turned on only as
VG rose. The varactor gates follow VG, and their rise lifted the well to 2.10 V at ff_hot before any bleeder
drew current. The bleeders now turn on as PD falls, a clock period before VG rises, and the well carries 2 pF.
The bleeders are PMOS devices to VSS below their resistors, so that the edge that turns them on pulls their
nodes down. The bank gate bleeders stay on VG: as PMOS devices on the power-down line, those of bits that are
off rested at VSS and were pulled 50 mV below it.

## Start kick ripple on CEN

The start kick's cap tied CEN to the tank, and at ff_hot the tank's ripple lifted CEN 70 mV above VDD. The kick
is now driven by a small inverter pair of each core on VDDL, whose output is low while the core runs.

## IREF pin kicked to 2.1 V

The IREF isolation switch's NMOS closed first, and its gate overlap lifted the pin, held only by the outside
current source, from VDD to 2.10 V at ff_hot. The NMOS now closes two gate delays after the PMOS, which has
already tied the pin to the diode.

## Fast VG string pulled below VSS

The fast VG divider's 1100 um PMOS switch pulled the string's top 0.12 V below VSS through its gate overlap
before its channel formed. An NMOS from VDD beside it turns on first and lifts the top to VDD - Vt.

## Power-down line bumped above VDD

The cores' bleeders switch on as SLEEP (a copy of PD) falls. A buf_8 on that lightly loaded line bumped it 80 mV
above VDD as it began to fall, and a bare buf_2 was pulled 13 mV below VSS by the bleeders' nodes falling with
it. A buf_2 with a 0.3 pF load holds it within the rails.

## Tuning read 0.1 % low at a 10 ps step

With a 10 ps step ceiling the shortened tuning run read every code about 0.1 % (2 to 3 MHz) below the same run
at 5 ps, flat ends included, which is the trapezoidal rule's frequency warping at about 40 points a period.
The tuning bench keeps its 5 ps ceiling, because its figures are frequencies at the band's edges. The swing
bench, whose figures are amplitude and power, moved by 0.4 % at 10 ps and takes it.

## Generated devices came out empty

The first layout script set Magic's `snap internal`, and every device that `magic::gencell` placed after it was an
empty cell, so DRC passed on a layout with no devices. The kit's generators draw in Magic's default units. The
script leaves the snap setting alone and gives every coordinate in microns.

## Straps off their devices by integer division

Sizes such as `w 5` are integers in Tcl, so `$w / 2` gave 2 and every strap, gate bar and MIM tab of a device
with an integer size landed half a micron off. The script converts sizes with `double()` before any arithmetic.

## Equal generated cells on one spot

Two devices with the same parameters share one generated cell, and Magic refuses to place a use exactly on top
of another use of the same cell ("Can't place a cell on an exact copy of itself"), so the second device of a row
was lost. Each device is now generated at its own spot and moved into place afterwards.

## N diffusion too far from a tap

Magic's full rules check that every N diffusion is within 15 um of a P tap (LU.2), which the NMOS devices drawn
without guard rings failed by the hundreds. Every MOSFET now has its generated guard ring, tied to its bulk net.

## Drawing went into the link cell

Reading the link's size for the ring placement loaded the link cell part-way through the array, and the supply
straps and pins that followed were drawn into the link. Every size is now read before the array is loaded.

## First layout fault crashed the build

The first planted layout fault moved the N switch's A side onto the P spine. The link's NA net then had no
terminal, the script stopped, and a build that stops catches nothing. The fault now swaps the A sides of the
P and N switches, so that every net stays drawn and LVS finds the crossed links.

## Extracted tank runs 8 % low

With the array's own extraction, the array bench runs at 2.284 GHz at tt (code 4, VTUNE at VDD/2), against
2.470 GHz on the schematic. Three causes were separated by runs of the same bench:

| Netlist | f at tt |
|---|---|
| schematic | 2.470 GHz |
| extracted, every capacitor on a tank node removed | 2.399 GHz |
| extracted, MIM top plates drawn with 5 % contact cover | 2.312 GHz |
| extracted as drawn | 2.284 GHz |

The first step comes from the devices alone: Magic extracts each finger as its own device (w = 5, repeated),
and the kit's model gives these fingers about 10 % less current than one multi-finger device of the same total
width (a pair of 48 fingers at 0.8 V on the gate), with capacitances that differ to match. The last step is
Magic's metal 4 to metal 3 overlap term, which it also counts over the MIM area where the top plate shields it,
about 84 aF/um2 across every MIM (53 fF on a 24.5 um unit, 4.4 % of its value). The middle step is the drawn
wiring and the finger-to-finger coupling inside the pair and the ring switches. Each tank node carries 568 to
580 fF of extracted capacitance, 311 to 324 fF without the MIM overlap term. Tuning on the extracted array is
not yet run, and the band will need the fixed MIM trimmed.

The tuning bench was then run once on the extraction, outside CI, with the schematic's link-end estimates taken
out of the bench. At ff_hot the band's top was 2.4816 GHz, 1.6 MHz above the limit, and the lowest frequency
2.172 GHz. At tt code 0 topped out at 2.421 GHz, 8 % below the schematic's 2.638 GHz, and its flat end read
3e-4 non-monotonic in VTUNE. At ss_hot the four cores disagreed by 1.26e-4 at code 4 against the bench's 1e-4,
so that run gave no figure. The fixed MIM has to come down by about 0.5 pF a node before the benches can run
the extraction, and both of these readings must be looked at again after the trim.

The three fixed MIMs of each node went from 17.05 to 14.5 um a side (about 490 fF less a node), and the ring's
40 fF link-end estimates left ciera_top and the tuning bench. The extracted array then runs at 2.439 GHz on the
array bench at tt, where the schematic array with the link-end estimates ran at 2.440 GHz, and the macro's
wake-up at tt at 2.435 GHz against 2.436 GHz. The schematic array with 630 fF on each tank node runs at the
extraction's frequency, so the rcouple bench, which runs schematic cores, carries 630 fF a node for the runs
outside and the drawn wiring. The trim follows Magic's count, metal 4 over the MIM area included; if the top
plate shields that term, the silicon runs about 1.2 % higher than the benches (the 5 % contact-cover run above).
The non-monotonic flat end and the ss_hot disagreement had other causes (the next two entries).

## Bank plates of a bit turned on settled through 20 kohm

On the extraction the tuning bench's cores disagreed by 1.26e-4 at ss_hot on the first point after code 3 went
to 4. A bench of one code change showed the plates of the bit that turned on falling from VG to VSS only through
their 20 kohm resistors and the minimum bias switch, so the switch ran weak for tens of nanoseconds: the
frequency was still 5e-3 from its final value 40 ns after the change, and still moving 60 ns after it. The
schematic showed the same, 1.2e-3 off 40 ns after the change. Each plate now has a 1/0.15 um NMOS to VSS on the bit's switch
gate, about 2 kohm once the bit is on and off with its gate at VSS while the plate sits above it. The change
then settles within 1e-4 about 30 ns after it starts (schematic, ss_hot), and the final frequency of code 4
moved by 0.1 %, because the plates had never quite reached VSS. The bank's pin inverters doubled in width
(1.68 and 4 um), because the drawn wiring on BN and BB had made them take 16 ns to start a change at ss_hot.

## Tuning plateaus shorter than the varactor gates' settling

With the bank settled, the tuning bench on the extraction still read the flat end of VTUNE 3e-4 the wrong way
at tt (code 2: 2.5214, 2.5219, 2.5207 GHz), and at ss_cold the cores disagreed by 1.6e-4 on a 12 ns point.
A bench holding code 2 at tt showed the cause: a VTUNE step kicks the varactor gates through the varactors, and
they return through their 4.5 kohm bias resistors with about 20 ns. 12 ns after a step of VDD/4 the frequency
was still 3e-4 high, and settled 1e-4 below the point before, so the static curve is monotonic. The bench's own
tail line (one 50 uA diode for four cores) and its VG divider (6.7 kohm against 30 pF of varactor coupling)
added slow drifts of their own after start-up and after each code change. The bench now has three VTUNE points a
code (0, 1/2 and 1 of VDD) held 32 ns, 56 ns where the varactors turn on from 1/2 to 1 of VDD, and 40 ns after a
code change; its tail line is ten kit references into a 50/0.5 diode at the macro's current density, and its VG
divider is three 300 ohm units. These are bench biases: the rows judge the static curve.

## Extraction doubled the matrix time

The merged extraction held 1,874 capacitors on 177 nets, and the array bench took 12.8 s of ngspice time
against 9.6 s for the schematic, with twice the matrix factor time. About 1,350 of the capacitors are
couplings under 3 fF between two nets, 4 % of the total. Our extraction now moves each such coupling to VSS at
both ends, so every net keeps its whole capacitance: 693 capacitors, 10.2 s, and the same frequency to 1e-5 on
the array bench.

## Well feed at the kit's least length failed DRC

The varactor well feed (XRDW) went to 0.5 um, the least length that the kit's generator takes for
res_high_po_0p35, and Magic's full rules flagged it in every core as an xhrpoly resistor narrower than 0.35 um
(P+ poly.1a). At l = 0.5 the generator draws a body 0.34 um long between the contacts, because Magic's
extraction counts 0.16 um of the contacts into l, and Magic applies the 0.35 um width in both directions.
KLayout's deck passed it. Drawing 0.51 um against the schematic's 0.5 then failed LVS, which compares resistor
lengths within 1 %. The feed is now 0.51 um in the schematic and in the layout, the least length that passes
both checks, and its resistance moves by under 1 %.

## Wake-up figures still moving at 85 ns

The wake-up run ended at 85 ns. Checked once against a 120 ns run at ss_cold, as the design review asked, the
figures had not settled: amp_err_pct 0.76 % against 1.12 %, freq_ready_ppm 500 against 753, precharge_err_pct
1.44 % against 1.92 %. After PRE falls the mirror diode alone holds the tail line, and it drives the line's
8 pF or so of tail gates from 50 uA, so it corrects what the precharge left with a time constant of 35 to 50
ns; the tail
current and with it the amplitude creep up for over 100 ns, and the frequency falls with the amplitude. In the
mismatch samples the precharge leaves the line further off, because the line settles at the 5/0.5 diode's
own threshold while the replica sets it from a 300/0.5 device: in the eight ss_cold samples at 120 ns the
precharge error reached 3.3 % and freq_ready_ppm 1030 in the fifth (two of eight above 1000), where the 85 ns
runs of the last CI had read at most 702.

The mend is a faster diode. The bias block multiplies the pin's 50 uA by four (a 5 um input diode, a
four-finger NMOS copy and a PMOS pair) into a 20 um mirror diode at the tails' density, so the diode's gm is
four times larger and its area matches the replica better. With the first PMOS pair (svt 40/1, below) the
same eight ss_cold samples at 120 ns read freq_ready_ppm 150 at worst (47 ppm nominal), amp_err_pct 0.28 % and
precharge_err_pct 2.6 %, and the wake-up figures at 85 ns, taken from the same runs, lay within 25 ppm,
0.07 % and 0.01 deg of those at 120 ns. With the final 80/0.5 pair the same check reads within 28 ppm, 0.07 %
and 0.01 deg, with 196 ppm at worst at 120 ns (ss_cold sample 8), so the run stays at 85 ns. Run again
with the routed sequencer, the OR clock gate and the extraction's full-width mismatch, the check reads within
43 ppm, 0.06 %, 0.11 points of precharge error and 0.01 deg, with 271 ppm at worst at 120 ns (sample 5: 183,
228 and 271 ppm at 75, 85 and 120 ns). At 85 ns the amplitude error reads lower than at 120 ns in all nine
runs and freq_ready_ppm in eight. A slow part
remains (freq_ready_ppm of the first sample, first pair, read 89, 125 and 150 ppm at 70, 85 and 120 ns). At
tt the frequency after wake-up went from 2.431 to 2.435 GHz with the tail current that the final mirror sets.

The first PMOS pair was svt 40/1, and its waveforms showed it wrong where the figures did not: at ss_cold it
took 1.46 V of the 1.62 V supply at 200 uA and left the four-finger NMOS copy 0.18 V, in triode, so the tails
ran about 10 % below their design there and would follow VDD. An lvt pair (0.8 V at 200 uA, ss_cold) needs a
switch in each leg against 1.2 uA of leakage in power-down, and with its drains 0.4 V apart at tt it took the
power there from 26.2 to 31.2 mW. The pair is now svt 80/0.5: 1.27 V at ss_cold, the copy 0.36 V and
saturated, and 26.8 mW at tt.

## CI over its CPU budget on the extraction

The first clean-clone CI with the benches on the extracted array took 234 CPU-minutes (233.6 user, 0.8 sys)
and 34.7 minutes on eight cores, against 180. Summed over the run folders, the 22 wake-up runs took about 108
minutes, the 12 swing runs 65, the four tuning runs 43 (5 ps ceiling then), rcouple 11 and pdcur 3. The
extraction itself costs little: a swing run at tt with four cores took 215 s of ngspice time on the
extraction and 211 s on the schematic array, run side by side. The same swing run of the commit before this
stop took 221 s, where the CI that gave 129 CPU-minutes had taken about 2.3 minutes a swing run, so this
machine ran those decks about 1.6 times slower than on the day of that figure. Running two benches at a time
instead of eight did not shorten the wake-up runs (about 300 s each either way) and was dropped. The tuning
bench's 10 ps ceiling took its runs from about 10 to 6 minutes. Ending the swing run at 65 ns read the power
18 to 47 % high, because the fast VG string still carries its 9 mA for about 10 ns after READY at ss_cold: the
nor2_8 that turns its PMOS off starts to lift that 1100 um gate 6 ns after READY and takes it to 0.5 V in 7 ns
more (its tap to VG has opened at READY, so only the power sees it). The swing run stays at 75 ns. Ending the wake-up earlier than 85 ns has not been checked against a 120 ns run on
the extraction.

The last CI of this stop, with the 10 ps tuning ceiling, took 251 CPU-minutes (250.4 user, 0.9 sys) and 45
minutes: the four tuning runs fell to 12 minutes in all, but the 20 wake-up runs of the models configuration
rose to 7.6 minutes each (from 4.9) while eight shared the machine. The row stayed open then.

Three changes brought it under. Every transient bench now runs ngspice's KLU solver (`.option klu`): on the
wake-up at tt it gave the same figures to every printed digit as the default Sparse solver, in 211 s against
276 s with eight runs sharing the machine. About two thirds of a run's time is device evaluation (ngspice's
load time in a 15 ns run), and half the MOSFETs are the sequencer's kit cells. The tank noise step went from 80 to 164 ps,
because each trrandom breakpoint restarts ngspice's step at a tenth of its size: the wake-up at tt took 188 s
against 211 s, with f_ghz within 0.03 % and freq_ready_ppm within 11 ppm. A 20 ps step ceiling failed at the
first clock edge with a time step too small, and 15 ps read f_ghz 0.16 % low, so the ceiling stays at 10 ps.
The wake-up stays at 85 ns once the bias block's faster mirror had settled its figures by then (entry above).

The clean-clone CI of the commit with all three took 111.8 CPU-minutes (111.3 user, 0.5 sys) and 17.4 minutes
on eight cores, and that of the last commit, with the 80/0.5 PMOS pair, 113.7 (113.2 user, 0.55 sys) and 17.4
minutes. Summed over the last run's folders, the 20 wake-up runs took 54 minutes (163 s each while eight share
the machine), the two wakeup_vtune runs 5, the 12 swing runs 27, the four tuning runs 15, rcouple 8.5 and
pdcur 1.4.

With the flow's routed sequencer in the benches the CI went over again, to 194.4 CPU-minutes (193.1 user,
1.3 sys) and 32.4 minutes. The sequencer's kit cells are 818 of the 1,459 MOSFETs in a wake-up run, and
ngspice spends about three quarters of the run loading devices. Part of the excess was the runs slowing each
other down. Copies of a 30 ns wake-up deck at tt, started together, took 80 s of CPU time alone, 90 to 98 s
each with four running and 98 to 118 s with eight, for the same time points and iterations. `make test` now
runs four benches at a time, and rcouple runs at a 10 ps step ceiling (reff within 0.3 % of the 5 ps run,
agree_pct within 0.13 points at every corner, and the same phase track from 10 ns on). The clean-clone CI of
commit c504704 took 136.3 CPU-minutes (134.8 user, 1.5 sys) and 37.6 minutes on eight cores. Its wake-up runs
took about 205 s each against 264 s. The job count accounts for about 14 % of that, and the rest is the
machine's own speed on the day.

Four other cuts were tried and not taken. ngspice's device bypass (`.option bypass=1`) took the 30 ns deck from
80 to 63 s, but the whole wake-up read a precharge error of 1.63 % against 0.19 % at ss_cold and freq_ready_ppm
of 88 against 39 at tt. Bypass skips a device whose voltages move by less than the tolerance in one step, and
we take that to be the cause, since the bias nodes settle in such small steps (not shown by a run of its own). Ending the wake-up at 75 ns read up to 89 ppm and 0.13 % under a
120 ns run (entry above), so it stays at 85 ns. The tank noise's trrandom breakpoints add about 15 % to the
time points but only 11 % to the iterations, because the short steps after a breakpoint converge fast.
Noise from 170 sine sources a node, which set no breakpoints, cost more to evaluate than it saved. A carrier
at 2.44 GHz modulated by two noise samples held for 984 ps saved 7 % of the iterations. That would change
every bench's noise, so it is not used while the budget is met without it.


## Wake-up count one edge early with PD released while CLK is high

The sequencer's testbench failed 16 of its 877 checks in four cases, all with PD released while CLK was high.
The clock gate was an AND of CLK with PD inverted, so its output rose the moment PD fell, and every register
took that as the first edge. BIASEN, BEN and PRE then rose at the first real edge, CEN at the second and
READY at the ninth. The benches release PD with CLK low, so no wake-up run showed it. The gate is now an OR of
CLK with PD, which holds the gated clock high in power-down, so a release makes no rising edge. Asserting PD
with CLK low now makes one, so PD clears the step counter directly as well as through the synchroniser. The
testbench then gives no failures, the reset test no unknowns, and the power-down current at ff_hot is 0.566 uA
(0.570 uA with the AND gate).

## Flow stopped on a dummy clock load

The stock flow's clock tree builder added a dummy load cell with an open output to balance the tree, and the
final report then hung while it drew the layout. The flow now runs the builder with `-dont_use_dummy_load`.

## Reset test with no reset edge

In the first reset test PD was given its value in its declaration, and Icarus then gave the sequencer's
registers no edge on their asynchronous reset, so 36,010 output samples read unknown. The testbench now drives
PD high by a statement at time 0. A second trap was `$isunknown` on an array of wires, which reported known
bits as unknown in Icarus 13, so each bit is compared with 0 and 1 instead.

## Extracted transistors drew the mismatch of one finger

Our merged extraction writes a multi-finger transistor as one 5 um finger with `M=48`. The kit's transistor
subcircuits scale their threshold mismatch by 1/sqrt(l*w*mult), and ngspice's M does not reach `mult`, so each
merged transistor drew the mismatch of a single finger, about seven times the pair's own. Every mismatch
figure before this fix was taken with that larger spread, and all of them met their rows. The extraction now
writes `mult` beside `M` on every transistor, so a merged device draws the mismatch of its whole width, as the
schematic's does. With it the CI's worst mismatch samples read 0.38 % amplitude error, 0.36 deg at READY, 228 ppm and 3.28 %
precharge error, against 0.26 %, 0.89 deg, 168 ppm and 1.33 % before. The draws themselves changed with
their scale, so sample by sample the figures are not comparable.

## Drawn array with resistance extracted: no core ran

With the wiring resistance extracted (Magic's `extresist` on the flattened first drawing), the array bench at tt
drew 5.5 mA from VTANK against 18.3 mA and no core oscillated, and with only the tank nets resistive the cores
ran at 0.10 V and 1.85 GHz. The tank reached its capacitors over 2 um metal 4 spines 250 to 410 um long, every
branch hung on single via cuts, and the tails' 5 mA came up one via2 and a 0.4 um metal 3 trunk. The array is
now drawn around the tank: each side's capacitors in one column under a metal 5 plane, the pair and the ring's
ports strapped onto it, the bank switches and varactors on the axis between the columns, and the tail and VSS
on planes and via arrays (the README's layout section has the paths and their limits).

## Tank Q 7.7 on the redrawn array

The tank-Q bench on the first redrawn array, resistance extracted, read 7.70 at tt, 7.82 at ss_cold and 7.65
at ff_hot, against 8; the schematic read 8.44. Each group of extracted resistors was then shorted in turn in the
tt netlist, and the tank's R_p (301.3 ohm as drawn, 2.49 GHz) read:

| Resistors shorted | R_p |
|---|---|
| none | 301.3 ohm |
| the bank plates and switches (PA, NA) | 313.8 ohm |
| P and N, the pair's gates included | 313.1 ohm |
| the ring links | 312.1 ohm |
| VSS | 303.7 ohm |
| varactor, its well and VTUNE | 303.5 ohm |
| the pairs' sources | 300.9 ohm |

Three causes were found. The bank switches' diffusion contacts, 185 ohm each in Magic's rules, added about
60 % to the 20/0.15 per unit switch's channel. The ring switches' gate fingers, 5 um long and contacted at one
end, carry the tank's differential current from the P switch's channel to the N switch's through about 690 ohm
a finger. The pair's 2.5 um fingers do the same at about 420 ohm a finger. Attempts, each on the whole tank-Q
bench at the three corners:

1. Schematic and first drawing as above: 7.70, 7.82, 7.65.
2. Bank switches doubled to 40/0.15 per unit (every bit's on-state Q equal), ring switches redrawn as 48
   fingers of 2.5 um with their gate line on metal 1 and 2: 8.36 (tt), 8.42 (ss_cold), 8.30 (ff_hot). The
   wider switches add off capacitance at code 0, which the fixed MIM's trim takes back.

The pair's fingers stay at 2.5 um: 1.25 um fingers would take about a third of their gate loss (about 1.4 % of
R_p) but halve the straps that carry the drain current.

## Layout traps on the redrawn array

- Magic takes no via4 over a MIM's top plate (its contact layer), so each tank column's top plates are joined
  by metal 4 bars in the gaps between the units, and the via4 arrays to the metal 5 plane sit on the bars.
- Metal 4 that only touches a top plate's edge did not connect in the extraction; the bars overlap the plates.
- A ground strip drawn to the link cell's edge abutted the core's N strap there and shorted N to VSS in LVS.
  The link's edge bands now follow the core's inner corner exactly (P, ground, N at fixed heights).
- Magic reloads a cell's stale `.mag` file from its working folder in place of the script's drawing, so the
  build empties the layout folder before it draws.

## Array bench on the resistance extraction: slow, and unlocked at ss_cold

The array bench took 627 s of CPU time at tt on the resistance extraction, against about 100 s on our merged
one, so it was cut to 25 ns with a stiffer tail bias (ten kit references into a 50/0.5 diode, as in the tuning
bench; behind one 50 uA diode the tail line settled with about 20 ns and the amplitude fell 7 % from 5 to
40 ns). At ss_cold the cores, started by the bench's noise alone, then ran 90 to 150 deg apart until 20 ns
and read 172 deg over the last 10 ns; at 40 ns they were still 4 deg apart over 30 to 40 ns (two cores
counted locked). The cores now start as in the macro: all four enabled together at 1 ns, each by its own
kick, in a 40 ns run.

## Tuning's flat end read the wrong way at ss_cold

With the bank switches doubled and the fixed MIM trimmed, the tuning bench at ss_cold read code 2 at 2.4663,
2.4669 and 2.3946 GHz for VTUNE at 0, 1/2 and 1 of VDD, a rise of 2.4e-4 against the 2e-4 that the
measurement allows on a flat end. The frequency after the step to 1/2 of VDD was still falling about 0.1 MHz
every 4 ns at the end of its 32 ns point: the varactor gates' return after the kick of the VTUNE step. The
1/2 point now lasts 48 ns.

## Model agreement 16 % after the pair's dummies joined its diffusion

The first clean-clone CI on the redrawn array missed the model row at ss_cold: the transistors' amplitude
read 16.2 % above the model's (1149 against 963 mV), against 11.1 % before. Magic writes a transistor whose
drain and source are one node (the pair's dummy fingers, now in the end units' diffusion, and the varactors)
with that node's whole junction area on its first finger and none on the others, and its own merge of
parallel fingers repeated the first finger's values on each of the eight dummies it merged. Our merged
extraction thus gave each core's tail node 1,290 um2 of junction against the 161 um2 that Magic wrote, and
VTUNE 14,200 um2 against 418 um2. Our extraction now merges the fingers itself, with each merged
transistor carrying its fingers' mean areas, so that the fingers sum to what Magic wrote. The model bench at
ss_cold then reads 12.5 % (1100 against 962 mV). Magic's own double count stays, as in signoff's extraction:
the node total on the dummy comes on top of the areas it writes on the pair's and the tail's fingers. The
mended areas also moved code 4 at tt on the wake-up bench from 2.440 to 2.450 GHz; the band was left where it
is: the tuning still reaches 71 MHz above the band's top edge and 113 MHz below its bottom edge (CI run of
7275a00).

## CI at 184 CPU-minutes with no bench changed (open)

Two clean-clone runs of 0f43254, a commit that changed documents only, took 187.0 and 184.4 CPU-minutes against
the 180 allowed, where the same circuits, benches and checks took 165.2 on a clean clone of 4920422 in an
earlier session. Summed over the run folders, every bench ran longer on the same decks: the wake-up runs 74.1
minutes against 67.6, swing 35.4 against 33.1, wakeup_vtune 7.8 against 6.7, rcouple 7.1 against 5.0. The
load stayed at the two benches that `make test` runs at a time. Why the decks ran slower was not found, and
no cut was made: the budget needs its margin back from the benches, the wake-up runs first.
