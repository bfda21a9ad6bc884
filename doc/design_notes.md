# Design notes

Design failures met on the way, each with its cause and fix. Figures name the deck and corner
that gave them; decks under /tmp were development copies and are not kept.

## INT1 gain grows with the square of the inverter gain

We expected the two-stage integrator with a hold capacitor to give an effective gain near 0.5 A^3.
An ideal-amplifier charge model of the first arrangement (a short Python difference-equation
script run outside the repository and not kept here) gave A_eff close to A^2: 41.7 dB at A = 20 dB,
49.1 dB at 24 dB and 60.6 dB at 30 dB. In that arrangement CT sat beside CF across the second
amplifier in phase 1, so its charge was shared with the accumulator instead of transferred into it.

Fix: in phase 1 CT goes from X2 (top plate) to VINV, so all its charge enters CF, and CF is
2.56 pF so that a1 = Cs/CF stays 1/32. The same model then gives about 1.2 to 1.4 A^3.

## The inverter trip point sits low

In an ngspice operating-point sweep at VDDA = 0.33 V and tt (L = 0.5 um, NMOS W = 1 um, run
outside the repository and not kept here), a diode-connected inverter with equal NMOS and PMOS
widths trips near 0.11 V, and an eight times wider PMOS only moves it to 0.14 V, because the kit's
NMOS is far stronger than its PMOS at this voltage. Fix: the amplifier unit has a 20 times wider
PMOS with a shorter channel than the NMOS (NMOS 0.5/2 um, PMOS 10/0.3 um).

## Logic too slow at the slow corner with minimum-length devices

The first comparator took 355 to 572 ns to decide at ss, 0.45 V, 0 C, mostly in its strobe
buffers and latch PMOS. At that corner the halo implant gives longer channels much more current:
at 0.45 V of gate drive the NMOS carries 3.9 uA/um at L = 0.5 um against 0.23 uA/um at 0.13 um,
and the PMOS 0.37 against 0.16 uA/um at L = 0.3 um. Fix: logic at L = 0.3 um, the input pair and
the release devices long. The decision then takes about 100 ns (block deck comparator.sp, slow).

## Comparator stalls at a high input common mode

With both inputs at 0.3 V the first-stage outputs fell to 0 within about 10 ns, before the latch
moved, so the input information was lost and the latch resolved from its trip point in 929 ns.
Fix: a deliberately weak tail (0.15/2 um) limits the first stage's current, which brings this case
to 95 to 152 ns.

## Comparator offset

An input pair of 8/0.5 um with 1/0.5 um release devices gave sigma = 3.84 mV over 20 mismatch
seeds at tt. Lengthening the pair to L = 1 um gave sigma = 3.40 mV (3 sigma 10.2 mV, under the
15 mV budget). About 2.5 mV of sigma still comes from the latch.

## Long NMOS leaks more at the fast corner

The first header had L = 1 um NMOS stacks in its VDDH gate drivers, as the review's advice on
VDDH gates suggested, and drew 7 to 15 nA on VDDH in power-down at ff, 1.32 V, 70 C. In this kit a
0.15/1 um NMOS leaks 3.7 nA at that corner against 0.29 nA for 0.15/0.13 um, which we read as the
halo implant. Fix: minimum-length NMOS stacks, giving 1.5 to 2.0 nA on VDDH for the header, clock
generator, booster and replica together (block deck header.sp, fast).

## Clock doubler start-up

- The loaded cross-coupled doubler latched near zero at start-up and VBOOST stayed at 24 mV. Fix:
  precharge diodes on the pump nodes and a separate unloaded gate pump for the NMOS chargers.
- With complementary pump drive, VBOOST dumped back into the falling top plate. Fix: the bottom
  plates follow the non-overlapping phases, so both output switches are off in the gap.
- At ss and 0 C output switches with a gate at VDDD stayed in weak inversion and VBOOST stalled
  near 0.5 V, and level-shifter contention made the boosted phases overlap by up to 1.6 us. Fix:
  output switch gates from the VBOOST-level phase drivers, shifter NMOS 4 um wide against PMOS
  0.15/6 um, and 6 um chargers.
- The block deck first loaded each boosted phase with 0.2 pF, eight times the real load (about
  10 fF of switch gates at 1.44 fF/um plus 10 fF of wiring on the busiest phase). The booster
  sized for it drew 267 nA at typical. Fix: pump capacitors 2 pF, reservoir 3 pF, drivers halved;
  the booster deck now loads each phase with 25 fF and the clock generator and booster draw
  99.5 nA at typical (block deck booster.sp).
- Writing a length as `l={ldelay}u` gave metre-long devices, and the clock generator froze under
  their gate capacitance. Fix: lengths written as numbers.

## Simulation of the whole macro

- The operating point of the whole macro has no solution with the clock stopped (ngspice's gmin,
  source stepping and transient operating point all fail), and it fails for the header alone too.
  Fix: every bench starts its transients from rest with `uic`, and the trim search reads IMON at
  the end of a transient for each code (trim search circuit, below).
- With the default truncation tolerance (trtol = 7) the transient stopped with "timestep too small"
  at node vdd at EN's edge and on the supply ramp of the trim search. The cause at EN's edge was
  the 4 pF MIM decoupling on VDDD inside the booster: shrinking it alone got through, and so did
  replacing both decoupling MIMs with plain capacitors. Fix: no MIM on VDDD, since the resized pump
  takes only about 0.1 pC an edge. The supply ramp with EN high still stops at trtol = 7, so the
  sign-off options keep trtol = 1. A cycle of the whole modulator then costs about 1000 time
  points, most of them in the 100 ns after each clock edge, against about 570 at trtol = 7.
- ngspice's `let` vectors disappear at the next transient, so a search loop keeps its state in
  `set` variables.

## Gate tunnelling of the second amplifier leaks the state

In the first integrator deck the main leak was edge tunnelling from A2's gates to its drains,
which acts as about 2.3e-10 S across CF and lost 7e-4 of the state a cycle (A_eff 33 dB at tt).
Neither A1's size nor its neutralization moved it. Fix: cross-coupled PMOS on A2 with drain and
source on the opposite output, which track the main devices' tunnelling to 0.3% at tt, ss and ff.
Made 5.3% wider they also return the gate-source tunnelling seen through A2's gain. The
development deck (VDDA forced to 0.33 V, ideal phases) then gave 66 dB at tt.

## INT1's output common mode has no restoring force

A switched CMFB on INT1 cannot shrink the common-mode error 2x a cycle without leaking the
differential state. Charge returned into X2 carries A2's input error and leaks about Cc/(A CF)
of the state a cycle, which limits Cc to about 4 fF for 60 dB. Charge returned through CT's
bottom plates does not work either: CT's phase-1 charge comes back through X1 in phase 2, so the
common-mode charge it moves into CF is the difference of two cycles, and one eigenvalue of the
common-mode loop is exactly 1 (hand analysis, confirmed by a trial of 1.28 pF sense capacitors
on CT's bottom plates, which settled at -24.5 mV instead of -33.7 mV and doubled Y1's peak).

Without a loop the output common mode was held only by the tunnelling conductance between X2
and OUT. From rest it sat 33 to 39 mV below VINV at typical (int1, dc and wakeup decks), which
pulled INT2's common mode as low through C_S2A, so the wake-up count never closed.

Fix: a common-mode loop that moves no charge on or off X2. Two sense capacitors sample OUTP and
OUTN against VINV in phase 2 and dump into A3, a four-unit inverter integrator with one unit
capacitor of feedback, in phase 1. A3 drives X2P and X2N through CCM (16 units each, half of
CF), which shifts OUT's common mode by CCM/CF of each step of A3's output. The loop gain is
(2 Csense/Cint)(CCM/CF) = 1. A first loop with A3 at two units and 60 fF sense capacitors shrank
the error only 0.77 a cycle, because A3 did not settle its 2.6 pF load in a phase. With four
units the wakeup deck at typical closed in 3 cycles, with INT1 and INT2 at -3.1 and -1.6 mV; the
error shrank 0.74, 0.64, 0.59 and 0.55 a cycle from cycle 4. CCM on X2 raised A2's time
constant in phase 1 from 0.18 to 0.26 us at typical (int1 deck).

At the fast corner the loop did not hold: the fast wakeup deck ended with INT1's and INT2's
output common modes 88 and 79 mV below VINV, with A3's output CONTROL at 1 mV from the first
cycles. Our first reading, common-mode charge from CT's transfer, was wrong: development decks
with ideal phases and a meter on every element on X2 (ff, 0.55 V, 70 C) showed CT moving only
0.03 to 0.07 fC a cycle. Two other causes were found:

- The well ramp leaves X2 beyond the loop's reach. With the wells going to VDDH, A2's PMOS gates
  push -363 fC onto X2 (against -70 fC with the wells at VDDA), and CONTROL, which can only go up
  from ground, can take at most about 146 fC out through CCM. With CONTROL held at 0, 0.2 and
  0.39 V, OUT sat 84, 109 and 114 mV low.
- Gate tunnelling of A2's PMOS brings common-mode charge every cycle, which a loop that moves no
  charge on X2 can follow only by ramping CONTROL: about 3.1 fC a cycle a side at fast and 0.4 to
  0.5 fC at typical. In a 150-cycle typical deck CONTROL fell 0.19 mV a cycle, so the loop would
  also have railed at typical after about 400 cycles.

Fix: a small sink on each X1, driven from CONTROL through an inverting stage (xa4n with a
diode-connected xa4p), takes the tunnelling and start-up charge off X1, and CT carries it out of
X2 a cycle later. CONTROL settles where the sinks match the tunnelling, near 0.2 V at every
corner. On X1 the sinks' drain conductance sees only A1's input error, about 1/35 of X2's; the
same sinks on X2 gave 57.3 dB at typical and 35.9 dB at fast in the int1 bench. The sinks are
minimum length because 0.2 to 1 um long ones leak 0.44 to 2.7 nA at ff and 70 C with no gate
drive, above the tunnelling they must match, and a 1 um diode load gave too little range for
the wake-up (INT2 inside 20 mV only at cycle 15 in a development deck). With the 4 um load the
fast wakeup deck closes in 8 cycles and the fast startup deck in 9; typical and slow stay at 3
and 2. Resizing the capacitors alone (32 units of CCM, 2 of Cint) brought X2 within 1 mV but
left OUT 19 to 31 mV low and falling.

## Inverter gain at the fast corner

With the code held from 27 C, VDDA fell to about 0.15 V at ff, 0.55 V and 70 C, where one unit
inverter reached only 17.9 dB at its trip point (header block deck and a development gain deck).
Well bias alone did not help: with every PMOS well at VDDH a model of the header gave VDDA
0.345 V but a trip point of 0.087 V, because at a held current the diode-connected NMOS sets the
trip point, and the gain is limited by the NMOS's drain voltage of about 2.5 kT/q. Sag fingers
alone (diode-connected PMOS from VDD to VDDA, whose current rises as VDDA sags and with
temperature) passed 3.0 uA at ff and 27 C even at code 0, against a 1.23 uA target, which broke
the trim. Decoding code 3 as fast moved typical from code 3 to 4.

Fix: only a fast process keeps a code of 0 to 2, so a decode on VDDH turns on both parts in those
codes alone. The PMOS wells of A1, A2, A3, INT2, the bias cell and the replica go to VDDH (the
replica's follow its own slice), and the sag fingers, with a 1/8 copy on the replica slice, come
on. The header block deck then gave VDDA 0.383 V at fast with code 1 held and 29.7 dB for one
inverter at its trip point. The trim bench kept codes 3, 10 and 1 with replica errors of 7.1,
2.7 and 7.9%; the powerdown deck gave 3.5 nA at fast. The sag fingers' bulk is their switched
source, because with the bulk on VDD they leaked 0.21 nA in power-down. The replica draws 585 nA
at the fast corner, 3.7 times its target, which no row limits.

At fast, VINV is then only 0.111 V of VDDA 0.381 V, because the reverse-biased PMOS well weakens
the PMOS. INT2's loaded gain (int2_gain deck) is 29.5 dB at zero swing but 25.9 dB at +-35 mV a
side, where the low side leaves the NMOS about 2.6 kT/q, just under the 26 dB that the second
plan reading asks for. A lower well voltage would trade VDDA for a higher trip point, and was
not tried.

INT2's PMOS were then made longer, which raises their output resistance where the NMOS side has
run out of headroom. The int2_gain deck at fast, on development copies of the cells of 054532f
with only INT2's amplifier changed (loaded gain at +-35 mV a side; 25.88 dB before):

| INT2's inverter | fast (dB) |
|---|---|
| NMOS 1/4 um (W/L kept) | 25.98 |
| PMOS 13.3/0.4 um (W/L kept) | 26.24 |
| PMOS 16.7/0.5 um (W/L kept) | 26.53 |
| PMOS 10/0.4 um | 26.40 |
| PMOS 10/0.5 um | 26.68 |
| NMOS 1/4 um and PMOS 16.7/0.5 um | 26.64 |

Kept: PMOS 10/0.5 um (inv_amp's new pl parameter; A1, A2 and A3 keep 0.3 um), the highest gain
in the table, with less gate area than the 16.7/0.5 um PMOS. The same deck reads 34.50 dB at
typical and 36.59 dB at slow (35.59 dB before at slow; on the unchanged cells the deck's operating point at +35 mV did
not converge at typical, which was not traced). With the conversion's 20 ns steps the dc deck
read 0.0962%, 1.8269% and 0.2404% at typical, slow and fast with the change, the same to four
digits as without it (development runs of 054532f with both changes, and with the step limit
alone). With 50 ns steps it had read 0.0962%, 1.9231% and 0.2404%, and the unchanged cells
stopped at slow (whole-macro transients that stop).

## Attempts on the int1_gain row

The row asks for 60 dB at typical, slow and fast, on the extracted INT1. The attempts so far,
each with the int1 bench figure it gave:

1. CT's charge transferred into CF instead of shared with it (R12): 57.0 dB at typical and
   53.3 dB at slow on the first whole-macro int1 deck; the fast run stopped.
2. A2's gate tunnelling cancelled by cross-coupled PMOS: in the development deck 66 dB at tt;
   the same 57.0 and 53.3 dB in the int1 deck.
3. The int1 bench's own leak found and removed: INT2, which rails in that bench, drew its
   changing current from INT1's header, so VDDA differed between the bench's two runs. With INT2
   on a second header's replica slice and the retention fitted over nine cycles, typical reads
   64.9 dB on the schematic and 59.9 dB on the extraction.
4. Fast-corner supply held up by well bias and sag fingers (VDDA 0.39 V): the inverters have
   their gain back (29.7 dB), but INT1's common-mode loop rails there and A2 is left with 6.4 dB,
   so fast reads 16.9 dB.

5. The tunnelling sinks on X1 that hold the output common mode (above): fast rises to 38.0 dB
   with A2 back at 30 dB, typical reads 65.7 dB, slow 42.9 dB (schematic).
6. The int1 bench's second leak found and removed: the railing INT2 took VINV from the bias
   cell that INT1 uses, and its plate charge pulled VINV 11 mV down early in every phase 2.
   Through an ideal buffer, slow reads 50.3 dB on the schematic; typical and fast do not move.
7. The compensation width at fast, in a development deck with the sinks: 316 um gives 39.0 dB,
   340 um 58.2 dB and 364 um 41.0 dB (over-compensated). The width that nulls the leak goes as
   1/A2 (5.6% over half of A2's PMOS at ss, 6.5% at tt, about 12% at ff), because the excess
   returns the gate-source tunnelling that reaches OUT through A2's gain. One fixed width cannot
   hold both typical and fast: 340 um would leave typical about 7e-5 a cycle over-compensated.

What is left at slow is A2's settling. The held code passes only about a third of the typical
current at ss, 0.45 V and 0 C (INT1 draws 310 nA against 1.02 uA), so A2's phase-1 time constant
is 0.83 us against 0.25 us, and phase 1 starts about 0.55 us after the CLK edge there. In a
development deck with ideal phases and supplies the growth was +2.65e-5 a cycle at slow and
went away when the clock period was doubled; with A2 at 90 units (and the pair scaled) it fell
to +2.1e-6. The extraction's 0.42 pF of wiring on each X2 raises the time constant to 1.05 us
(43.8 dB at slow on the merged extraction, with the buffered VINV and before the sinks). The candidates, none yet
tried in the whole macro: a header whose current depends less on VDD and temperature, less load
on X2 (CCM is 1.26 pF a side and could shrink now that the sinks carry the steady charge), and
a compensation excess switched in by the fast-process decode, as the wells are.

## Attempts on the wake-up and start-up rows

Both rows ask for 16 cycles at every corner. At fast on the drawn INT1 neither closes, because
the integrators' output common modes settle just outside the 20 mV window around VINV. The
attempts so far, each with the figure it gave at fast (the sections above hold the detail):

1. The common-mode loop (A3 driving both X2 through CCM): the wakeup deck ended with INT1's and
   INT2's common modes 88 and 79 mV below VINV, because the well ramp leaves X2 beyond the
   loop's reach and A2's tunnelling brings charge every cycle.
2. CCM and the loop's integrating capacitor resized alone (32 units and 2 units): X2 came within
   1 mV, but OUT stayed 19 to 31 mV low and falling.
3. The tunnelling sinks on X1 with a 4 um diode load: on the schematic the wakeup deck closed in 8
   cycles and the startup deck in 9. On the merged extraction of the drawn INT1 (clean-clone CI
   of 109fa14) the wakeup deck ended with the common modes 23 and 25 mV from VINV, and the startup
   deck closed in 20 cycles.
4. Stacked sinks, 13 times the gate area (mismatch of the tunnelling sinks, below): 21.0 and
   24.0 mV at cycle 32, still outside the window. Not kept.

The difference between the schematic and the drawing at fast was not traced. The wiring on X2
(0.42 pF a side) and the sinks' drawn junctions are the first suspects. In a clean-clone CI of a tree with the same cells that was not kept in the history, the
wakeup deck at fast ended with the common modes 32 and 34 mV from VINV and the startup deck at
16.5 and 19.8 mV, in both without the settled cycles the count needs. Typical and slow closed
in 2 to 3 cycles in both decks.

## Wiring on X1 in the drawn INT1

The first drawing put the Cs units at the centre of the capacitor array and A1 in the long
transistor row, so each X1 node ran across the routing channel. The extraction gave 86 fF of
wiring on each X1 (29 fF to VSS, 16 fF to VDDA, 17 fF to Y1), beside Cs of 79 fF, and the int1
bench on the extracted INT1 gave 51.7 dB at typical against 57.0 dB on the schematic, as the
divider (Cs + C_X1)/Cs predicts. Before that, tracks that ran the whole 640 um row in list order
had given 167 fF.

Fix: Cs sits on the array's edge, and A1, its neutralization and the two X1 switches form a
small mirrored row of their own right under the Cs units, joined by a short Metal4 bus that
never enters the routing channel. Devices on X1 have their gate contact on top and no gate ring,
because the ring's Metal1 ran beside every strip (6.4 fF to Y1 and 8.8 fF to VDDA). The
extraction then gives 12.8 fF on each X1 and 0.23 fF of X1-Y1 wiring residual a side. Two more
slips were found by DRC and LVS on the way: Magic's `getcell` places a cell's bounding-box corner
rather than its origin, and `load int1` drew on top of a stale view until the script deleted
its old output first.

## The tunnelling sinks in the drawing

The two sinks sit in the mirrored A1 cluster beside the X1 switches, xa4n in the main NMOS row
and xa4p beside A3's PMOS. Their 0.15 um fingers first failed DRC (Metal1 area and spacing,
Metal2 width): under 0.3 um the kit's generator draws dogbone contacts 0.03 um further from the
gate, with pads of 0.063 um2 of Metal1, and puts the gate contact 0.12 um from the drain. The
script now spaces narrow fingers by l + 0.44 um, asks the generator for the gate contact's
distance, and patches each narrow pad's Metal1. The cluster grew by 4 um a side, which moved the
neutralization PMOS under CH's Y1 line: X1 carries 13.8 fF of wiring a side (12.8 before) and
the X1-Y1 wiring residual rose from 0.22 to 0.41 fF a side. The int1 bench on the flat
extraction gave 59.22 dB at typical with the sinks; no schematic figure of the same cells was
taken beside it, so the loss was not split between the sinks and the wiring.

## A redraw of the plates that lost gain

The plates switched onto X1 (TRANSTOP and HOLDTOP) carried 47 to 58 fF of wiring each, besides
the coupling to their own other plate. A development copy of the int1 bench on the extraction
with all 186 fF of that wiring deleted gave 61.46 dB at typical, against 59.87 dB, so it costs
about 1.6 dB. A redraw that made CT and CH compact column pairs beside Cs, with their top plates
dropping straight onto the A1 cluster, cut it to about 8 fF a plate with DRC and LVS clean, but
the bench on its extraction gave 57.32 dB. Putting the old plate couplings back into that
extraction moved the figure by at most 0.25 dB, so something else in the new arrangement costs
2.5 to 4 dB; it was not found (Y1P's track beside WELL, CT units coupling to X1 and the clock
risers near the X1 bus are suspects, none tested). The redraw was not kept.

## Extracted INT1 in the whole-modulator benches

Magic's flat extraction, which signoff/cds_integrator.toml simulates, gives every finger its own
device (348 MOS where the schematic has 38), and the int1 bench on it took about 20 CPU-minutes
at typical against 7 on the schematic. layout/extract.tcl extracts the same GDS with parallel
fingers merged into one device with a multiplier (38 MOS), and signoff/lisdra.toml simulates
that netlist.
Merging alone was wrong at first: Magic lumps the diffusion area of a shared node on one device,
and the multiplier then multiplied that lump too (262 um2 of drain on one of A2's PMOS, times 60).
Sharing the junction areas among the devices of a node (ext2spice -d) mends it, and the merged
netlist then holds 929 um2 of junction against 1118 um2 in Magic's flat one. A multiplier also
shares one mismatch draw among its copies, so layout/extract.tcl rewrites each merged device as
one device of n fingers with its width and junctions summed, as the schematic writes it. The int1 bench at
typical runs in 7 minutes on it and gives 61.5 dB, against 59.87 dB on the flat extraction
(clean-clone CI of 550754b) and 64.9 dB on the schematic. The junction areas are the only
difference between the two netlists that we know of; the 1.6 dB was not traced further.

## Booster ripple

The plan allows 2% of ripple on VBOOST; the booster block deck reads 5.62%, 15.34% and 6.70% at
typical, slow and fast (development runs of 054532f). A saved waveform at typical shows where it goes: the phase drivers' own
load (P1B and P1EB, 50 fF) takes about 17 mV out of the 3 pF reservoir, and the output switch
turns on together with the bottom plate, so VBOOST flows back into a top that is still rising.
Three attempts, each in the block deck at the three corners:

1. The output switches gated through a skewed inverter pair (a few ns later on, with the phase
   off), and the reservoir raised from 3 to 9 pF: 1.63%, 5.73% and 3.42%, with the booster's own
   wake-up at 7, 4 and 6 cycles instead of 3. At ss and 0 C the bottom-plate driver needs hundreds
   of ns, so the switch still meets a top below VBOOST.
2. The same with the bottom-plate drivers four times wider: 2.12% at typical and 8.3% at slow,
   where the wider driver's own supply current pulled VDDD down and the bottom plate sagged to
   0.12 V while the switch was on.

Neither is kept, because the first costs four cycles of wake-up at typical for a budget it still
misses at two corners. The dip lasts about 40 ns at the start of a 3.9 us phase, so the
switches' on-resistance is back at its settled value long before the integrators sample.

3. A pump whose tops are high before their switches close: each bottom plate falls only in the
   other pump's phase (bottom A follows P2, bottom B follows P1, the charger gates swapped to
   match), so both tops sit near 2 VDDD through the non-overlap gap, and the output switch meets
   a top already above VBOOST. The last stage of the P1B, P1EB, P2B and P2EB drivers also ran
   from its own pump's top, so their edges drew on the flying capacitor. With the reservoir
   kept at 3 pF the block deck read 3.32%, 6.47% and 5.86% (5.62, 15.34 and 6.70% before), the
   booster woke in 3 cycles at every corner, VDD current fell from 93 to 82 nA at typical, and
   the powerdown deck at fast read 5.89 nA. What is left differs by corner. At fast VBOOST falls
   about 9 mV/us through every phase into leakage (about 40 nA at ff and 70 C, two thirds of it
   the four VBOOST shifters' off 1/0.5 um input NMOS), which no timing change removes. At
   typical and slow the bottom-plate driver's 4 um PMOS sags for a few ns while the switch
   passes about 90 fC. The whole modulator was not run on this pump, so it is not kept; less
   leakage in the VBOOST shifters and a softer switch turn-on are the next steps.

## Switches at the slow corner

With the tunnelling sinks in, the dc deck at slow still read 6.83% of full scale (mean 0.568),
the same figure as before them, so INT1's gain was not its cause. At ss, 0.45 V and 0 C the
boosted phases reach only 0.75 V, and a 1/0.13 um NMOS passing VREFP (0.425 V) onto Cs's bottom
plate has 0.32 V of gate drive. A development deck of that switch charging 100 fF from 0.125 V
left it at 0.390 V after 3.3 us, 35 mV short of the reference, so the DAC's high level was
under-sampled. At 4 um it reaches 0.4232 V and at 8 um 0.4250 V. The input and reference
switches of INT1 are now 4 um (two 2 um fingers), and the dc deck at slow reads 2.98% (mean
0.530) on the schematic.

On the merged extraction of the drawn INT1 the same deck read 6.63% (mean 0.566), and a
development copy of it at slow, which saved the plates, showed why. The DAC itself reaches VREFP
(0.4250 V on VFBP), but Cs's bottom plate ended phase 1 at 0.3955 V, 30 mV short, because VBOOST
sits at 0.72 V there and P1B needs about 1.5 us of the phase to climb from 0.64 V to it through
its driver. The NMOS then has under 0.3 V of gate drive with its source near 0.4 V, deep in weak
inversion, and the last tens of millivolts take far longer than the phase.

Fix: each input and reference switch gets a PMOS beside its NMOS (two 1/0.3 um fingers), gated
by the complement of its boosted phase (P1BN, P2BN). The PMOS sits in a well of its own on VREFP,
the top of the range, so it is never forward biased. L = 0.3 um because at ss and 0 C the PMOS
carries about twice the current of a 0.13 um one. Three steps, each at slow on the extraction:

1. Complements made by one inverter on VBOOST: the reference residue on Cs fell from 30 mV to
   0.02 mV, the input residue is 0.08 to 0.17 mV at VINP = 0.325 V, and the dc deck read 1.59%
   (mean 0.5159). In power-down, though, VBOOST falls to zero and so did the PMOS gates: the
   powerdown deck at fast, which now prints the host's input and reference currents, read 3.1 uA
   into VINP and 6.2 uA out of VREFP, against 0.08 and 1.08 nA before.
2. Complements on VDDH, each from a cross-coupled shifter pulled down by P1B (or P2B) and the
   booster's own complement, with a buffer, held high while EN is low. Power-down then reads
   5 pA on VINP and 0.92 nA on VREFP, and 5.7 nA on both rails (3.6 nA before; the two shifters'
   pull-downs are stacked on an EN foot, without which they added 6.7 nA). The edges follow P1B
   and P2B by about 5 ns, so the PMOS opens after the early top-plate switch. But the slow dc
   deck stopped with "timestep too small" at 787 us, every node NaN, and with the old trim search
   at 685 us.
3. Wire estimates of 5 and 5.25 fF on the shifters' latch nodes, as on the comparator's latch:
   the slow dc deck runs through and reads 1.88% (mean 0.5188) against the 2% limit.

We read the rest of the error as A2's settling at slow, where A2 has about 4 time constants in
its phase (attempts on the int1_gain row), because the switches now settle and the same deck
reads about 0.1% at typical. That reading was not tested.

## Fast-corner stop at a slow clock edge

At ff, 0.55 V, 70 C the integrator deck stopped with "timestep too small" about 14 ns into a
falling CLK edge, with CLK near 0.47 V, where the clock generator's input inverter switches.
Neither trtol, gmin, itl4, rshunt nor a 10 ns maximum step cured it, while CLK edges of 5 ns did.
The fixture now drives CLK with 5 ns edges for every deck.

## Stability bench method

Every loop node sits inside the cells, so no loop can be cut in series. The stability deck
injects current at each amplifier's input and output through flat node names, in antiphase for
the differential loop and in phase for the common-mode loop, and takes the return ratio from the
2x2 impedance matrix, T = Zio (Zio - Zoi) / (Zii Zoo - Zio^2). On an ideal transconductor with
capacitive feedback it matched Bode's return ratio to 4e-6 (a development deck, not kept). It
leaves out the right-half-plane zero of feedforward through the feedback capacitor, so a break
at the gates would read somewhat lower margins. In a held phase the virtual grounds touch only
capacitors and gates, so a 1 GH inductor from each amplifier's output to its input sets the
operating point, and plate islands that float in one phase get 1 TOhm to VINV.

## Booster start-up at the slow corner

At ss, 0.45 V and 0 C the booster barely started in the whole macro: VBOOST was 0.06 V at the
first clock edge and 0.26 V nine microseconds later, because its phase drivers run from VBOOST
and the NMOS precharge diodes pass almost nothing with VDDD near the NMOS threshold. Until VBOOST
rose every switch stayed off, both integrators stayed frozen and the comparator saw exactly zero
input. Fix: a PMOS start-up switch charges VBOOST to VDDD after EN and is turned off by a small
copy of the pump's output (node PUMPED), and the pump's NMOS are 0.5 um long. VBOOST then settles
in two cycles at slow (block deck booster.sp), at the cost of 15% ripple there and a boosted
non-overlap gap of 8 ns at fast.

## Whole-macro transients that stop

- With exactly equal inputs at the first strobes of the slow corner, the comparator's latch sat
  at its balance point and the transient stopped with "timestep too small" at node vdd. With
  ngspice's debug output every node reads NaN after the failing step, so the node named is only
  the first one checked. Removing one latch device, or wire estimates of 1 fF and 1.05 fF on the
  two latch nodes, carried a slow development deck through 60 us. The cell now has those unequal
  estimates.
- Before that change the typical start-up deck also stopped at 7.1 us, while VDD ramped through
  about 0.35 V; with it the deck runs to its end (clean-clone CI of commit 7471da9).
- The fast wakeup and int1 decks, and one typical mismatch sample of int1, stopped exactly at the
  31st rising clock edge (247.094 us), whatever the input, and the fast dc deck at 981 us, the
  125th edge, each with a timestep of 6e-20 s. ngspice's pulse source finds its place in the
  period with floor((t - delay)/period), and at those two edges the quotient computes to
  30.999999999999996 and 124.99999999999999, so the source asks for its next breakpoint a few
  ulps ahead of the one it sits on. Moving EN to 1.015 us carried the fast wakeup deck past
  247 us, but the fast dc deck then stopped at the 62nd edge, because the breakpoint times also
  pick up rounding as the transient steps onto them. Fix: the clock is a piecewise-linear wave
  with every corner written as its own expression of ten, tclk and tedge (benches/clock_wave.inc,
  written by scripts/clock_wave.tcl), gated by a DC source for the trim search.
- With the written-out clock, the fast dc deck still stopped at 645.6 us, 36 ns after a rising
  edge and not on a breakpoint, and after the well-bias and common-mode changes the slow dc deck
  stopped at 5.93 us, again with every node NaN. The slow stop came back only when the trim
  search ran before the conversion: the same two-cycle conversion with the code preset ran
  through, and so did one after a temperature change and a short transient alone. Fix: the
  search ends with `reset`, which puts back every source and the corner's temperature, and then
  sets the kept code again. The two-cycle slow deck then ran through with VDDA at 0.418 V. Our
  reading is that the devices kept state from the search's last transient, which started from a
  powered circuit, but this was not traced inside ngspice.
- The slow dc deck then stopped at 5.89 us, while the comparator's latch was regenerating (the
  last accepted points, saved for every node, show the latch nodes and their buffers moving 20 mV
  a step and nothing else out of place). Latch-node estimates of 3 fF or 5 fF, instead of 1 fF,
  carried the whole 150-cycle slow deck through. The cell now has 5 fF and 5.25 fF.
- Stops remained elsewhere: the fast dc deck at 1044 us, the fast wakeup deck at 255 us, and the
  int1 deck at slow at 24.8 us, which has no comparator. The int1 stop came back with the default
  gmin as well as with the deck's 1e-14, and went away with rshunt = 1e12 (1 pS from every node to
  ground, 200 times less than the gate tunnelling that A2's compensation already cancels). The
  fast wakeup deck then ran to its end too. The sign-off options now carry rshunt = 1e12.
- With rshunt in, the stability deck still stopped with "timestep too small" at 1.9 us at both
  slow crossings of doc/crossings.md, and with the tunnelling sinks at the slow corner too. The
  stop is in the trim search, in the step for code 2 (a fast-process code, which turns on the
  well switches and sag fingers while VDD ramps), at 1.93 us of its 2 us supply ramp. Neither a
  100 ns step limit, gmin = 1e-14, a longer or rounded ramp nor leaving out uic cured it; a 200 ns
  ramp did. The stability deck now sets that ramp for its search (trim_ramp), and the other
  decks keep 2 us. The cause inside ngspice is not found.
- On the drawn INT1 the trim search's steps stopped in one clean-clone CI run and not in another
  or in a development copy of the same commit (stability at slow in the CI of 13333cd, at typical
  in the CI of 109fa14). Magic wrote the extraction's parasitic capacitors in a different order
  on every build, and the solver's steps followed the order. layout/extract.tcl now sorts them,
  and two builds give the same netlist byte for byte. On a fresh clone with the sorted netlist
  the stability deck ran at all three corners; the whole CI was not run on it.

- The trim bench at slow, which powers the whole circuit up from rest for each code with the
  clock stopped, stopped with "timestep too small" at 3.28 us (code 3) in the clean-clone CI of
  fa45350, and at 2.6 to 16 us in 7 of 10 mismatch samples in a development run of the same tree.
  Saved points before every stop show the P2BN shifter of the booster mid-flip: the clock stops
  in phase 2, P2B sits at the unboosted 0.49 V, and its 1/0.13 um pull-down so nearly balanced
  the 0.15/2 um load that SHIFTC2 hung near 0.7 V for about a microsecond. Latch-node estimates
  of 10 fF instead of 5 fF carried the six stopped cases through when each ran alone, but the
  whole bench then stopped at other codes (in 6 of 11 runs), so the estimates only moved the stop.
  Fix: pull-downs of 3/0.13 um in both shifters, which win clearly on an unboosted phase. The
  trim bench at slow then ran through in all 11 runs (2.73% nominal, 1.91 to 2.74% over the
  samples), with or without the larger estimates; the estimates stay at 5 fF. The booster block
  deck reads the same ripple as before (5.62, 15.34, 6.70% at typical, slow, fast) and the
  powerdown deck at fast 5.90 nA (5.75 nA before).

- The startup deck at typical stopped with "timestep too small" at 7.02 us (CI runs of
  13333cd and fa45350, and a development run with the 3 um shifter pull-downs). The saved points
  before the stop show the comparator's latch nodes regenerating while VDD ramps through about
  0.35 V. Alone, the same deck ran through with method = trap or with the default trtol = 7, but
  trtol = 7 in the startup deck stopped the slow deck at 9.2 us, so neither was adopted. The same deck then
  ran through at typical in a clean-clone CI of a tree with the same cells that was not kept in
  the history (3 cycles); what
  differs between that run and the development run was not found.

- The slow dc deck stopped with "timestep too small" at 333.94 us, the 43rd cycle, in the
  clean-clone CI of a tree not kept in the history and again in a development run of the cells of
  054532f on this machine (another clean-clone CI with the same cells ran through). Every node saved from 333.8 us on shows the
  comparator's latch regenerating (LN 0.21 to 0.26 V, LP 0.15 to 0.135 V) while P1EB rises, and
  no node outside its rails. From that point no step was accepted down to 6e-20 s, with
  itl4 = 30 or 100, or with gmin = 1e-13, so more Newton iterations do not help; our reading is
  that a device evaluation returned NaN there, as in the stops above, but that was not traced.
  Fix: the conversion transient's steps are held to 20 ns instead of 50 ns (benches/convert.inc).
  The slow deck then ran its 150 cycles (1.8269%), and typical, fast and dc_negative read 0.0962%,
  0.2404% and 0.0962% (development runs of 054532f with that change). They took 12.18, 13.91
  and 11.48 CPU-s a cycle at typical, slow and fast, against 11.69, 12.53 and 10.86 for 50 ns
  runs of the same machine load with INT2's longer PMOS (inverter gain at the fast corner),
  so about 4 to 11% more. The step limit changes the path of the transient and is not shown to remove the cause.
- A clean-clone CI of a tree that carried that step limit (not kept in the history) stopped the slow dc deck again,
  at 5.50 us, near the first strobes, where the slow deck had stopped before (above). Its
  extraction differed from the development runs' in one value only, 35.27566f against 35.27567f
  for C189 (OUTP to X2N), so Magic's extraction is not repeatable in the last digit either.
  layout/extract.tcl now keeps the parasitic capacitors to four significant digits, so that the
  netlist, and with it the transient, is the same in every build.

## Trim search circuit

The trim search used to step the deck's whole circuit, which took about 1.7 of the 6.8
CPU-minutes of the int1 deck at typical and about 45 of the 50 CPU-seconds of the powerdown deck
at fast. IMON depends on the header and the replica alone, so the search now runs on
a second circuit in the same ngspice run (benches/trim_circuit.cir). It holds the header, the
replica, the fixture's supply network at 0.5 V and the deck's VDDH, EN, the four TRIM pins through
1 kOhm, and IMON held at 0 V. The search costs about 3 CPU-seconds at every corner, nearly all of
it in its 17 transients.

- The search circuit needs the deck's models and options. signoff writes them at the top of a
  plain deck, up to the line that includes cells.spice, and dc.tcl writes an include of
  header.spice and of cells.spice there. The search copies those lines into trim_models.spice in
  the run folder with sed, sources the circuit, and ends with `remcirc`, which makes the deck's
  circuit current again at its own temperature.
- The deck's circuit now sees no analysis before its own, so the search alters none of its
  sources but TRIM and needs no `reset`. The stability deck's 1 us search ramp is gone. With the
  2 us ramp the stability deck ran at all three corners on the drawn INT1, and at both slow
  crossings on the schematic.
- IMON settles to 1e-4 within 4 us of the end of the supply ramp for every code at every corner
  (slowest at slow, code 0), so a step lasts 10 us and IMON is averaged over its last 2 us.
- The kept codes are unchanged (3, 10 and 1). IMON at the kept code reads 0.10 to 0.16% higher
  than in the whole circuit (148.8, 155.9 and 147.5 nA), because the unloaded VDDA draws nothing
  through the fixture's 100 Ohm supply resistor. At slow, codes 10 and 11 missed the target by
  4.37 and 4.40 nA in the whole circuit, and miss it by 4.12 and 4.68 nA now.
- The search circuit's VDDA has no amplifier load and sits near 0.5 V, so the decks no longer
  print trim_vdda. trim_vddr is within 0.03% of its value in the whole circuit.
- ngspice seeds every circuit alike, and the header and replica come first in every deck, so a
  mismatch sample draws the same values for them in both circuits. A stability deck at typical
  with seed 3 kept code 3 at 147.9 nA, against 147.7 nA in the whole-circuit search.

## Mismatch of the tunnelling sinks

Over the int1 bench's 10 fixed-seed samples on the merged extraction (21.8 to 79.4 dB, 9 under
60), the error's sign followed the two 0.15/0.13 um sinks in all 10 samples. A weaker P sink made
the state grow and a weaker N sink made it decay. The error also grew with their threshold
difference: 1.2 mV gave 79.4 dB, 52 and -64 mV gave 21.8 and 23.6 dB. In development copies of
the deck that keep every other draw, mismatch-free sinks lifted those two samples to 62.3 and
61.2 dB. Ammeters in the worst sample show the path. At typical the sinks still carry 0.2 to
1.6 nA in the fitted cycles, because CONTROL is still rising, and the N sink carries 4.7 times the
P sink's current. The state moves CONTROL by 2 to 4 mV between the bench's two runs, so the
sinks' difference current differs by 45 to 170 pA between the runs, and that reads as a leak.

Attempt, not kept: each sink made a stack of two 1/0.13 um devices (layout option "s"). The stack has 13
times the gate area and, at ff and 70 C, the same leakage (0.14 nA with no gate drive) and about
the same current. Over 200 draws at tt, sigma(ln I) fell from 0.76 to 0.20. DRC and LVS are
clean, and X1 carries 14.1 fF of wiring a side (13.8 before). Nominal figures: typical 61.3 dB
(60.5 before), slow 43.8 dB (44.8), fast 39.3 dB (39.8). The samples read 29.2 to 53.4 dB,
all 10 under 60; the new netlist draws other numbers, so the samples do not pair one to one.
One sample's stacks made mismatch-free read 84.5 dB against 46.9. The leak is about 1.5e-3 a
cycle per unit of ln(I_P/I_N), so 60 dB needs the sinks matched to about 2%. No size that the
leakage at ff allows reaches that. The wakeup deck at fast did not settle either before or
after (common modes 22.6/25.3 mV, then 21.0/24.0 mV at cycle 32). A schematic copy of the cells
with a 45 mV sink mismatch read 71.0 dB, so the extraction is much more sensitive to the sinks
than the schematic; why was not found.

The stacks were not kept, because every sample still misses 60 dB and slow and fast lose 1 and
0.5 dB; they stay here as a recorded attempt on the int1_gain_mismatch row (development runs of
`signoff sim ... int1 --samples 10` on the tree of commit 325c4a4, run by hand, not in CI).

Second attempt, not kept: the two sinks swapped between X1P and X1N every phase, so each X1
takes the mean of both and their difference cancels over a cycle. Each sink's drain goes to the
two X1 through a 0.15/0.13 um NMOS gated by P1B and another gated by P2B (four switches, two
nodes). It was tried first on the schematic, with
the int1 bench at typical over its 10 fixed-seed samples, beside the unchanged schematic in the
same runs (development clones of 054532f; INT1's own draws pair one to one, because the switches
come after every other INT1 device):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| fixed sinks (dB) | 72.5 | 59.6 | 57.9 | 62.9 | 59.6 | 58.2 | 62.4 | 62.3 | 65.1 | 65.8 |
| swapped sinks (dB) | 67.2 | 63.0 | 84.3 | 66.8 | 58.2 | 86.7 | 85.9 | 65.8 | 103.7 | 64.6 |

Nominal typical reads 65.3 dB both ways. Nine samples of ten now hold 60 dB on the schematic
against six, and the worst moves from 57.9 to 58.2 dB. Sample 5 follows something other than
the sinks.

Third attempt, not kept: the same swap drawn (layout/int1.tcl, the two sinks and four switches
in the A1 cluster, gated by P1EB and P2EB because risers from that row may only reach tracks
above VSS). DRC, LVS and pex passed (117,940 um2). On the merged extraction the int1 bench read
58.50 dB at typical, 42.24 dB at slow and 37.53 dB at fast (60.25 and 42.69 dB with fixed sinks in
the CI of fa45350, 39.78 dB in the CI of 109fa14), and the first seven mismatch samples 24.3 to 47.0 dB; the last three were stopped
unfinished. On the extraction the swap does not help, so the sinks' DC mismatch is not the
whole of what the extraction is sensitive to. The four switches' charge on X1 and their own
mismatch are the first suspects; neither was measured.

## Common-mode shrink a cycle

The plan asks each common-mode loop to shrink its error at least 2x a cycle. The wakeup bench
now prints int1_cm_shrink and int2_cm_shrink: the mean ratio of one cycle's common-mode error
to the last, from the largest error after the booster has settled down to the first cycle
under 2 mV (or to the last cycle). Development runs of `signoff sim ... wakeup` on the working
tree of 054532f with that measurement, merged extraction of INT1:

| corner | INT1 | INT2 |
|---|---|---|
| typical | 0.798 | 0.783 |
| slow | 0.972 | 0.968 |
| typical, INT1 from its schematic | 0.485 | 0.717 |
| slow, INT1 from its schematic | 0.808 | 0.884 |

INT2's CMFB cannot reach 2x a cycle however large its sense capacitors. In phase 1 the two sense
capacitors (Csense each) share their charge with C_S2A's right plates, so the common-mode error
e leaves e Csense / (Csense + C_S2A) on those plates, and phase 2 moves C_S2A times that into CF.
The error therefore shrinks to 1 - (C_S2A / CF) Csense / (Csense + C_S2A) a cycle, 0.75 with
today's equal capacitors and never below 1 - C_S2A / CF = 0.5, since C_S2A / CF = 1/2 is the
loop's coefficient c1. INT2's input common mode is also INT1's output common mode through
C_S2A, so INT2's error cannot fall faster than INT1's. In the extraction, INT1's loop is slow
for reasons that its gain does not explain: the integrating capacitor CINT (79 fF) has 32.6 fF
of wiring in parallel from CMSUM to CONTROL, CMSUM couples 21.0 fF to SENSEBOTN against 3.9 fF
to SENSEBOTP, and the sense plates couple about 19 fF to each other.

Three attempts, none kept (development runs of the wakeup deck, same tree):

1. INT2's sense capacitors doubled to 1.6 pF (the CMFB's side 23.05 to 32.6 um), which the
   formula above puts at 0.67: on the extracted INT1 at typical INT2 read 0.754 and INT1 0.790.
   INT2 follows INT1's slow error.
2. INT1's loop gain doubled on the schematic (two sense units a side instead of one): typical
   0.200 (INT1) and 0.682 (INT2), slow 0.784 and 0.886. The loop gain sets the shrink at typical
   and not at slow, where both schematics lose about 0.6 mV of error a cycle, nearly a constant
   step rather than a ratio; what limits it there was not traced.
3. The same doubled sense units drawn (layout/int1.tcl, sense row of seven columns). DRC, LVS and
   pex passed. On the merged extraction: typical 0.774 and 0.782, slow 0.969 and 0.965, and at
   fast the deck still ended 28.6 and 30.4 mV from VINV without settling. Doubling the loop gain
   did almost nothing on the extraction, so the wiring above is not the whole cause either.

With INT2's PMOS made 0.5 um long (inverter gain at the fast corner), the clean-clone CI of
587489f read 0.760 (INT1) and 0.941 (INT2) at typical and 0.972 and 0.964 at slow: INT2's error
now falls more slowly than before the change (0.783), which was not traced.

The row stays pending with these figures. The next steps are a loop whose gain does not rest on
one unit capacitor against its wiring, CMSUM routed away from SENSEBOTN and CONTROL, and, for
INT2, an active loop like INT1's instead of the passive one.

## The model's planted fault

The model takes INT1's retention and A2's settling, INT2's loaded gain, the comparator's offset
and the noise estimate from block decks, so a planted slip must move one of those far enough to
take SNDR under 66 dB at one corner at least. With INT2 at 26.68 dB the model reads 68.87 dB at
fast, and the model alone, with the typical corner's other figures, loses 66 dB near 17 dB of
INT2 gain. Three slips were run at fast on development copies of the cells of 19adc30 (model bench):
- The unit inverter's NMOS typed 0.2 um long. signoff then refuses the extracted INT1, whose
  A1 and A2 no longer match the schematic, so no model figure is made. Not kept as the fault,
  because it tests the extraction check and not the model.
- INT2's PMOS at 0.13 um instead of 0.5 um: INT2 at 20.86 dB and SNDR 67.13 dB, still met.
- The bias inverter's PMOS typed 2 um wide instead of 20 um: VINV falls under the amplifiers'
  trip point, INT2 reads 17.30 dB and SNDR 65.33 dB. This is the planted fault
  bias_pmos_narrow.

In the clean-clone CI of 0ef4350, with INT1's input-referred error in the model, the fault read
65.61 dB at fast and 70.60 dB at slow (INT2 36.51 dB there), and at typical the int2_gain deck
stopped: with VINV that far under INT2's trip point its servo could not put the outputs at
VINV +-35 mV, and the operating point went to NaN. The model bench then gave no value at
typical, and signoff counts a row that errs at one corner as not caught, so the fault failed the
faults check. It stays planted, listed in signoff/pending as a miss. A slip that lowers INT2's
gain without moving its bias point, or an int2_gain deck whose servo holds at a displaced VINV,
is the next step.

## Model agreement at the slow corner

The first model met the transistors within 0.096% of full scale at typical and 0.24% at fast,
but at slow the transistors read a weighted mean of 0.51827 (1.83% high) against the model's
0.49952, 1.87% apart (development runs of the dc bench on the cells of 587489f). The model's
block figures at slow were A2's settling (0.965 of the charge transferred, tau 1.08 us), INT1's
retention (1.0003, a slowly growing state), INT2 at 36.6 dB, the comparator's offset and the
noise. None of them moves a DC mean by more than a few hundredths of a percent, because the
input and the reference pass the same path.

A 40-cycle run of the slow dc deck with INT1's sampling plates saved showed INT1's X1 pair at
-2 to -23 mV at the end of phase 2, near -15 mV on average, and within 2 mV of zero at the end
of phase 1. Charge from an X1 error that differs between the phases acts as an input offset,
and the transistors' 1.83% needs 7.3 mV of it. The int1 bench cannot show it, because it runs
with no input and toggles the feedback, so its X1 error averages out.

Fix: a block deck of its own, benches/int1_transfer.sp, drives the same INT1 slice with +1/2 of
full scale and the feedback pattern a loop settles to there (1, 1, 1, 0), so input and feedback
cancel over every four cycles, and fits what CF keeps a pattern. It reads INT1's input-referred
error as 0.29, 6.60 and -0.68 mV at typical, slow and fast, and the model adds it to its input.
With it the model's weighted mean is 0.50048, 0.51683 and 0.49808, against the transistors'
0.50096, 0.51827 and 0.49760, so they agree within 0.048, 0.144 and 0.048% (development runs of
the transfer deck on the cells of 587489f, the model on the dc bench's block figures). The same
deck shows X1 4.1 mV apart between the phases at slow against 0.35 mV at typical. Why A1 leaves
that difference at slow, whether its settling or the X1 switches' charge, was not traced.
