# Lisdra

Lisdra is a hard-macro, second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for IHP SG13G2. It runs from a 0.5 V harvester rail, hands its bitstream to a
host on a 1.2 V rail, and aims at 66 dB SNDR in a 500 Hz band under 1 uW, for self-powered sensor
chips that wake it, convert a burst and shut it down. The clock is 128 kHz, the oversampling ratio
128, and full scale is 0.4 V differential, set by the references.

The first integrator is a two-stage inverter-based integrator with correlated double sampling.
A hold capacitor keeps the first amplifier's output from resetting between phases, so the
effective gain rises steeply with one inverter's gain while offset and flicker noise are sampled
away.

```
 VINP/VINN --> INT1 (CDS) --x1--> INT2 (PI) --x2--> comparator + SR latch --q--> level shifter --> DOUT
 VREFP/N  --> 1-bit DAC <-----------------------------------------+
 CLK --> clock generator --> booster (about 2 VDD) --> switch gates
 EN, TRIM[3:0] --> header (VDD -> VDDA) --> amplifiers, bias (VINV)
               --> header slice (VDD -> VDDR) --> replica --> IMON
 EN --> digital switch (VDD -> VDDD) --> clock generator, booster, comparator, DAC drivers
```

## Results

doc/datasheet.md gives every row of the specification at each corner, from the clean-clone CI
run of 0ef4350 (`.ci/run` with an empty HOME), which ended SIGNOFF OPEN on cds_integrator and SIGNOFF FAIL on lisdra for one item outside the
pending list: the model's planted fault, which the int2_gain deck stops on at typical instead of
giving a low gain (design notes, the model's planted fault). Commit 74d50a6 lists that fault in
signoff/pending as a miss; the whole CI was not run again on it or on the docs after it. signoff/lisdra.toml
simulates the whole macro with INT1 as the merged extraction of its drawing and the other
blocks as schematics with estimated wire loads, the real-number model, the decimator's benches
and its flow; signoff/cds_integrator.toml signs off the drawn INT1. signoff/pending lists every
row that is not met, with its best figure and the attempts behind it.

Met in that run: SNDR on the model at every corner (68.8 to 70.7 dB), dc_accuracy and the
model's agreement with it at every corner, dc_negative, power, power-down, stability, the
replica current and its mismatch, and every decimator row. Open, each with three recorded
attempts or more in doc/design_notes.md: wake-up and start-up at fast, INT1's effective gain at
slow and fast and over the mismatch samples (also cds_integrator's row), the booster's ripple
and the common-mode shrink against the plan's budgets, and the crossings of int1 and wakeup.
The model's planted fault is open too, with no attempt yet.

Other figures: the wakeup deck prints each common-mode loop's shrink a cycle, against the
plan's 2x (0.5), and reads INT1 0.760 and INT2 0.941 at typical and 0.972 and 0.964 at slow
(clean-clone CI of 587489f), which signoff/pending holds. On the schematic of the cells of
13333cd (development runs) int1 read 65.7, 50.3 and 38.0 dB, the wakeup deck closed in 3, 2 and
8 cycles and startup at fast in 9; the drawn INT1's extra wiring on X2 (0.42 pF a side) slows A2
and costs about 5 dB at typical. The comparator offset (3 sigma 7.4 to 8.4 mV over 10 samples)
is from `make offsets` on the cells of 486a39b. INT2's loaded gain at +-35 mV a side reads
34.50, 36.59 and 26.68 dB at typical, slow and fast with its 0.5 um PMOS (int2_gain deck,
development runs of the cells of 19adc30). doc/crossings.md gives each block's shortest bench at
the crossings of the ranges.

## Commands

The main job, the whole modulator converting a DC input of +1/2 of full scale at typical and
printing its figures (about 30 CPU-minutes):

    make convert

The tests: the Tcl unit tests, the drawing and extraction of INT1, and `signoff run` on every configuration in
signoff/ (lisdra and cds_integrator, side by side):

    make test

Other targets, outside CI:

| target | does |
|---|---|
| `make layout` | draws INT1 with Magic into build/layout/ and extracts it with parallel fingers merged (a few seconds) |
| `make layout-png` | redraws doc/int1_layout.png from that GDS with KLayout |
| `make plots` | redraws doc/model_spectrum.png and doc/dc_error.png with gnuplot from a finished run (RUN, by default build/signoff/lisdra) |
| `make int1-slope` | the int1 bench at typical with a second trim code, for the slope of A_eff against A2's gain |
| `make offsets` | comparator offset over 10 fixed-seed samples and INT2's loaded gain, at each corner |
| `make crossings` | each block's shortest bench at the five crossings of doc/crossings.md (use -j) |

scripts/results_table.tcl writes the datasheet's results table from a run's values, and
scripts/area_estimate.tcl the area of the blocks that are not drawn.

## Tools

The project needs ngspice 45 with the kit's PSP models (OSDI), which every deck runs with method =
gear, reltol = 1e-4, trtol = 1 and rshunt = 1e12, the IHP SG13G2 kit under $PDK_ROOT,
Magic with the kit's technology, tclsh with tcltest and tcllib, Icarus Verilog 13 for the model
and the decimator's benches, OpenROAD-flow-scripts under $FLOW_HOME with Yosys, OpenROAD and
OpenSTA for the decimator's flow, and `signoff`, the project's sign-off command. Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending. The plots use gnuplot and the layout picture KLayout's Python module
($PYTHON_EXE), because KLayout has no Tcl interface; neither is part of CI.

## The model and the decimator

model/lisdra.sv is the loop as difference equations in real-number SystemVerilog, one update a
clock cycle. The model bench (benches/model.tcl) runs the int1, int1_transfer, int2_gain,
comparator offset and noise decks at its corner, turns their figures into the model's parameters
(scripts/model_parameters.tcl), runs the model in Icarus on a -2 dBFS tone at bin 79 of 2^16
samples and measures SNDR with scripts/sndr.tcl. The dc bench runs the same decks beside its
conversion and the model on the same input and window. The noise is an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in a transient.

rtl/sinc3.sv is the sinc3 decimator. rtl/sinc3_tb.sv checks it word by word against a direct
convolution of the model's bitstream and of fixed streams, and rtl/sinc3_reset_tb.sv counts
unknown outputs after reset. benches/flow.tcl takes it through the kit's stock OpenROAD flow
(configuration in flow/) and times the routed block at the slow and fast corners with a 5%
derate. doc/datasheet.md gives its ports and reset rule.

## The drawn first integrator

layout/int1.tcl draws INT1 on the kit's own device generators in Magic. The capacitors are 79 fF
units (7.25 um) in one common-centroid array with a ring of dummy units tied to VSS: CF, CT, CH
and CCM of each half share eleven columns, the N half mirrors the P half about the array's axis,
and every top plate (X1, X2, the floating plates) is on TopMetal1. Cs sits on the array's edge,
right over a small mirrored row that holds A1, its neutralization, the X1 switches and the two
tunnelling sinks, so X1 carries 13.8 fF of wiring a side. The PMOS halves of the input and
reference switches sit in a well of their own on VREFP beside their NMOS. The amplifiers'
inverters are interleaved in pairs. The common-mode sense and integrating units sit in a matched row beside
the array. The block is about 660 x 176 um (116,350 um2 by the LVS check's area figure).

layout/extract.tcl extracts the same GDS with parallel fingers merged into one device and the
junction areas shared among the devices of each node. signoff/lisdra.toml simulates that
netlist in every whole-modulator bench, and signoff/cds_integrator.toml signs it off, because
Magic's flat extraction gives every finger its own device and ran the int1 bench about three
times slower.

![INT1 as drawn](doc/int1_layout.png)

## Pins

doc/datasheet.md gives the pins, the operating conditions, power-down and wake-up, the
decimator's interface and the area, and doc/trim.md the trim sequence.

## Run time

On this machine's 8 cores, with both configurations running side by side (clean-clone CI of
0ef4350; scripts/run_time.tcl read the run folders):

| run | time |
|---|---|
| dc, 150 cycles, one corner, with the model's block decks beside it | 41.9, 45.5 and 39.6 min wall at typical, slow and fast; the conversion alone 41.5, 45.2 and 39.3 ngspice CPU-min |
| dc_negative, typical | 42.0 min wall, 41.7 ngspice CPU-min |
| model, one corner: int1, int1_transfer, int2_gain, comparator offset and noise decks, then the model | 27.5, 29.6 and 26.1 min wall |
| int1 in lisdra, two runs of 22 cycles and the probes, merged extraction | 9.5, 10.5 and 8.7 min wall |
| int1 in lisdra, 10 mismatch samples | 9.4 to 10.3 min wall a sample, 99 min in all |
| int1 in cds_integrator | 20.3, 21.3 and 20.2 min wall |
| wakeup and startup, 32 cycles | 5.5 to 13.6 min wall a corner |
| power, typical | 7.2 min wall |
| trim bench, one corner or sample | 1.4 to 1.9 min wall, 17 min for the 10 samples |
| decimator benches, flow | under 1 min and 3.3 min wall |
| stability, powerdown | under 1 min each |
| planted faults (the model bench at three corners for bias_pmos_narrow, powerdown, decimator) | 28.6 min wall |
| whole CI run, commit 587489f | 44.7 min wall, 298 CPU-min |
| whole CI run, commit 0ef4350 | 88.8 min wall, 507 CPU-min |
| whole CI run, commit 2f03a43, on an 8-core machine slower per core | 149.3 min wall, 723 CPU-min; exited 2, because dc and dc_negative at typical were still running after 60 minutes and wakeup at typical after 20 minutes |
| whole CI run, commit a42ca5b | 77.6 min wall, 448 CPU-min; exited 0, with lisdra and cds_integrator at SIGNOFF OPEN |

The per-run figures are wall times from the run folders' file times, with every bench of both
configurations sharing the 8 cores, so each is an upper bound on its CPU time. ngspice prints
its own CPU time only in the decks that ask for it (the conversions). The whole run's CPU time
is the machine's user and system time over the run, with nothing else running. The run misses
the 30-minute and 200 CPU-minute aims: the model's block decks, run in the model bench and again
beside each dc conversion because benches share no results, and the model's planted fault, which
runs the model bench at three corners once more, added to the dc decks that set its length
before. The run has not been timed on a 2-core machine, where it would not fit in 120 minutes.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top lisdra.spice |
| layout/ | the Magic scripts that draw INT1 and extract it for the whole-modulator benches |
| model/ | the real-number model and its testbench |
| rtl/ | the sinc3 decimator and its two testbenches |
| flow/ | the OpenROAD flow's configuration and constraints for the decimator |
| crossings/ | the configuration of the crossings run by `make crossings` |
| benches/ | sign-off decks, the fixture and trim search they include, the Tcl command benches, and block decks in blocks/ |
| scripts/ | Tcl: trim procedure, SNDR, triangular-weighted mean, wake-up count, waveform sampling, model parameters, the clock wave generator, datasheet tables and plots, and the layout picture |
| signoff/ | the configurations (lisdra, cds_integrator), the copied limits and the pending list |
| tests/ | tcltest cases, their inputs in cases/, and the planted faults in faults/ |
| doc/ | datasheet, trim sequence, design review table, design notes, crossings and the plots |

The block decks in benches/blocks/ are listed in the configuration as `*_block` benches that no
row reads, so they run only by hand, for example
`signoff sim signoff/lisdra.toml comparator_block --corner slow`.
