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
  the end of a 30 us transient for each code.
- With the default truncation tolerance (trtol = 7) the transient stopped with "timestep too small"
  at node vdd at EN's edge and on the supply ramp of the trim search. The cause at EN's edge was
  the 4 pF MIM decoupling on VDDD inside the booster: shrinking it alone got through, and so did
  replacing both decoupling MIMs with plain capacitors. Fix: no MIM on VDDD, since the resized pump
  takes only about 0.1 pC an edge. The supply ramp with EN high still stops at trtol = 7, so the
  sign-off options keep trtol = 1. A cycle of the whole modulator then costs about 1000 time
  points, most of them in the 100 ns after each clock edge, against about 570 at trtol = 7.
- ngspice's `let` vectors disappear at the next transient, so a search loop keeps its state in
  `set` variables.
