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

Every figure below is from the clean-clone CI run of commit 109fa14 (2026-12-23), unless said:
`signoff run` on signoff/lisdra.toml (the whole macro with INT1 as the merged extraction of its
drawing, the other blocks as schematics with estimated wire loads) and on
signoff/cds_integrator.toml (the int1 bench on Magic's flat extraction of the drawn INT1). That
run exited non-zero: the stability deck stopped at typical in its trim search. It ran through in
a development clone of the same commit, whose extraction differed only in the order in which
Magic wrote the parasitic capacitors, which changes from build to build. Commit 6277687 sorts
them, and the stability deck then ran at all three corners on a fresh clone
(90.7, 90.8 and 90.6 degrees); the whole CI was not run again. The real-number model and the
decimator are not built yet. signoff/pending lists every row that is not met, with its best
figure, and every part that is not built.

Corners: typical is tt, 0.5 V, 1.2 V, 27 C; slow is ss, 0.45 V, 1.08 V, 0 C; fast is ff, 0.55 V,
1.32 V, 70 C. Every bench first runs the trim search at 0.5 V and 27 C and holds the code it
keeps (3, 10 and 1).

| row | limit | view | typical | slow | fast | state |
|---|---|---|---|---|---|---|
| dc_accuracy, +1/2 of full scale | <= 2% of FS | drawn INT1 | 0.096% | 6.63% | 0.192% | open |
| dc_negative, -3/4 of full scale | <= 2% of FS | drawn INT1 | 0.144% | | | met |
| wakeup | <= 16 cycles | drawn INT1 | 3 (fresh clone of 6277687) | run stops at 5.56 us | not settled | open |
| startup | <= 16 cycles | drawn INT1 | 3 | 3 | 20 | open |
| power | <= 1.0 uW | drawn INT1 | 0.747 uW | | | met |
| powerdown | <= 20 nA | drawn INT1 | | | 3.57 nA | met |
| int1_gain | >= 60 dB | drawn INT1, merged extraction | 60.38 dB | 44.58 dB | 39.78 dB | open |
| int1_gain | >= 60 dB | schematic (development runs) | 65.7 dB | 50.3 dB | 38.0 dB | |
| int1_gain (cds_integrator) | >= 60 dB | flat extraction (CI of 13333cd) | 59.28 dB | 45.27 dB | 44.02 dB | open |
| int1_gain_mismatch, 10 samples | >= 60 dB | drawn INT1 | 21.8 to 79.5 dB | | | open |
| stability | >= 45 degrees | drawn INT1 | 90.7 (fresh clone of 6277687) | 90.8 | 90.6 | see above |
| replica_current | <= 30% | schematic | 7.11% (code 3) | 2.73% (code 10) | 7.93% (code 1) | met |
| replica_mismatch, 10 samples | <= 30% | schematic | 6.3 to 8.0% | | | met |
| INT1 drawn: DRC, LVS, extraction | zero errors, match | layout | | | | met |
| sndr, model_agreement | | model | not built | | | open |
| decimator rows | | | not built | | | open |

The schematic int1 figures come from `signoff sim ... --schematic` in development copies of the
tree holding the cells of 13333cd. On the schematic the wakeup deck closed in 3, 2 and 8 cycles
and startup at fast in 9; the drawn INT1's extra wiring on X2 (0.42 pF a side) slows A2 and
costs about 5 dB at typical. The comparator offset (3 sigma 7.4 to 8.4 mV over 10 samples) and
INT2's loaded gain at +-35 mV (33.4, 35.6 and 25.9 dB) are from `make offsets` on older cells
(commits 486a39b and 97ff26a) and were not repeated. doc/crossings.md gives each block's
shortest bench at the crossings of the ranges.

"Run stops" means that ngspice ended the transient with "timestep too small" before the bench's
last cycle, so the row has no figure there.

## Commands

The main job, the whole modulator converting a DC input of +1/2 of full scale at typical and
printing its figures (about 20 CPU-minutes):

    make convert

The tests: the Tcl unit tests, the drawing and extraction of INT1, and `signoff run` on every configuration in
signoff/ (lisdra and cds_integrator, side by side):

    make test

Other targets, outside CI:

| target | does |
|---|---|
| `make layout` | draws INT1 with Magic into build/layout/ and extracts it with parallel fingers merged (a few seconds) |
| `make layout-png` | redraws doc/int1_layout.png from that GDS with KLayout |
| `make int1-slope` | the int1 bench at typical with a second trim code, for the slope of A_eff against A2's gain |
| `make offsets` | comparator offset over 10 fixed-seed samples and INT2's loaded gain, at each corner |
| `make crossings` | each block's shortest bench at the five crossings of doc/crossings.md (use -j) |

## Tools

The project needs ngspice 45 with the kit's PSP models (OSDI), the IHP SG13G2 kit under $PDK_ROOT,
Magic with the kit's technology, tclsh with tcltest, and `signoff`, the project's sign-off
command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means
that everything that failed stands in signoff/pending. The layout picture uses KLayout's Python
module ($PYTHON_EXE), because KLayout has no Tcl interface; it is not part of CI.

## The drawn first integrator

layout/int1.tcl draws INT1 on the kit's own device generators in Magic. The capacitors are 79 fF
units (7.25 um) in one common-centroid array with a ring of dummy units tied to VSS: CF, CT, CH
and CCM of each half share eleven columns, the N half mirrors the P half about the array's axis,
and every top plate (X1, X2, the floating plates) is on TopMetal1. Cs sits on the array's edge,
right over a small mirrored row that holds A1, its neutralization, the X1 switches and the two
tunnelling sinks, so X1 carries 13.8 fF of wiring a side. The amplifiers' inverters are
interleaved in pairs. The common-mode sense and integrating units sit in a matched row beside
the array. The block is about 635 x 173 um.

layout/extract.tcl extracts the same GDS with parallel fingers merged into one device and the
junction areas shared among the devices of each node. signoff/lisdra.toml simulates that
netlist in every whole-modulator bench, because Magic's flat extraction, which
signoff/cds_integrator.toml signs off, gives every finger its own device and ran the int1 bench
about three times slower.

![INT1 as drawn](doc/int1_layout.png)

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 0.45 to 0.55 V | harvester rail |
| VDDH | supply | 1.08 to 1.32 V | host digital rail |
| VSS | ground | | common ground |
| VINP, VINN | input | analog | differential input, common mode VDD/2 |
| VREFP, VREFN | input | analog | references, VREFP - VREFN = 0.4 V, common mode VDD/2 |
| CLK | input | VDDH | 128 kHz, 50% duty, high is phase 1; held at either level in power-down |
| EN | input | VDDH | high converts, low powers down |
| TRIM0 to TRIM3 | input | VDDH | bias trim code, kept from the trim search at 0.5 V and 27 C |
| DOUT | output | VDDH | bitstream, valid at the next rising edge of CLK |
| IMON | output | analog | replica current; held at 0 V by the tester, tied to VSS in use |

The trim search steps TRIM from 0 to 15 at 0.5 V and 27 C with EN high and the clock stopped,
reads the IMON current after it settles, and keeps the code nearest 160 nA (scripts/trim.tcl).

## Run time

On this machine's 8 cores, with both configurations running side by side (the per-bench figures
are from the clean-clone CI run of 550754b, on the cells before the tunnelling sinks, and
ngspice's analysis time, so CPU seconds, with up to 16 runs sharing the cores):

| run | time |
|---|---|
| CPU per clock cycle of the whole-modulator deck (dc) | 8.7 s at typical, 9.6 s at slow |
| dc, 150 cycles, one corner | 24 to 26 min |
| int1, two runs of 22 cycles and the probes, schematic or merged extraction | about 7 min |
| int1 on Magic's flat extraction | about 20 min |
| wakeup and startup, 32 cycles | about 5 min |
| trim, stability, powerdown | under 1 min each |
| whole CI run, commit 13333cd | 42 min |
| whole CI run, commit 109fa14 | 52 min, with a 10-sample development run sharing the cores for its first 30 minutes |

The run misses the 30-minute aim. The dc runs, which share the cores with everything else, set
its length; the trim search that opens every deck costs about 3.6 minutes of each int1 run.
The run has not been timed on a 2-core machine.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top lisdra.spice |
| layout/ | the Magic scripts that draw INT1 and extract it for the whole-modulator benches |
| crossings/ | the configuration of the crossings run by `make crossings` |
| benches/ | sign-off decks, the fixture and trim search they include, the Tcl command benches, and block decks in blocks/ |
| scripts/ | Tcl measurements (trim search, triangular-weighted mean, wake-up count, waveform sampling), the clock wave generator and the layout picture |
| signoff/ | the configurations (lisdra, cds_integrator), the copied limits and the pending list |
| tests/ | tcltest cases, and the planted faults in faults/ |
| doc/ | design review table, design notes, crossings and the layout picture |

The block decks in benches/blocks/ are listed in the configuration as `*_block` benches that no
row reads, so they run only by hand, for example
`signoff sim signoff/lisdra.toml comparator_block --corner slow`.
