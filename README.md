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

Figures marked "fa45350" come from the clean-clone CI run of that commit, which exited non-zero only for replica_current at slow (now in signoff/pending). Figures marked "109fa14" come from the clean-clone CI run of that commit: `signoff run` on
signoff/lisdra.toml (the whole macro with INT1 as the merged extraction of its drawing, the other
blocks as schematics with estimated wire loads) and on signoff/cds_integrator.toml. Figures
marked "dev" come from `signoff sim` runs of single benches in development clones holding the
cells, layout and decks of commit d1ea7ec (complementary input and reference switches, trim
search on its own circuit), made before that commit. Some were taken on the way there: stability at slow before the
switches changed, power, powerdown and stability at typical and fast before the latch-node
estimates of the booster's new shifters, and wakeup at fast on the tree of 325c4a4. The whole CI was not run on the present
commit before these tables were written. The real-number model and the decimator are not built
yet. signoff/pending lists every row that is not met, with its best figure, and every part that
is not built.

Corners: typical is tt, 0.5 V, 1.2 V, 27 C; slow is ss, 0.45 V, 1.08 V, 0 C; fast is ff, 0.55 V,
1.32 V, 70 C. Every bench first runs the trim search at 0.5 V and 27 C and holds the code it
keeps (3, 10 and 1).

| row | limit | view | typical | slow | fast | state |
|---|---|---|---|---|---|---|
| dc_accuracy, +1/2 of full scale | <= 2% of FS | drawn INT1 | 0.096% (fa45350) | 1.875% (fa45350) | 0.240% (fa45350) | met |
| dc_negative, -3/4 of full scale | <= 2% of FS | drawn INT1 | 0.192% (fa45350) | | | met |
| wakeup | <= 16 cycles | drawn INT1 | 3 (fresh clone of 6277687) | run stops at 5.56 us (109fa14) | not settled (dev) | open |
| startup | <= 16 cycles | drawn INT1 | 3 (109fa14) | 3 (109fa14) | 20 (109fa14) | open |
| power | <= 1.0 uW | drawn INT1 | 0.783 uW (fa45350) | | | met |
| powerdown | <= 20 nA | drawn INT1 | | | 5.75 nA (fa45350) | met |
| int1_gain | >= 60 dB | drawn INT1, merged extraction | 60.25 dB (fa45350) | 42.69 dB (fa45350) | 39.78 dB (109fa14) | open |
| int1_gain_mismatch, 10 samples | >= 60 dB | drawn INT1 | 20.0 to 53.3 dB (fa45350) | | | open |
| stability | >= 45 degrees | drawn INT1 | 90.68 (fa45350) | 90.82 (fa45350) | 90.56 (fa45350) | met |
| replica_current | <= 30% | schematic | 7.11% (code 3) | trim bench stopped (fa45350); 2.73% (code 10, 109fa14) | 7.93% (code 1) | open |
| replica_mismatch, 10 samples | <= 30% | schematic | 6.3 to 8.0% | | | met |
| INT1 drawn: DRC, LVS, extraction | zero errors, match | layout | | | | met |
| sndr, model_agreement | | model | not built | | | open |
| decimator rows | | | not built | | | open |

On the schematic of the cells of 13333cd (development runs) int1 read 65.7, 50.3 and 38.0 dB,
the wakeup deck closed in 3, 2 and 8 cycles and startup at fast in 9; the drawn INT1's extra
wiring on X2 (0.42 pF a side) slows A2 and costs about 5 dB at typical. The comparator offset (3 sigma 7.4 to 8.4 mV over 10 samples) and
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

On this machine's 8 cores, with both configurations running side by side. The per-bench
figures are CPU time from the development runs named above, one bench at a time:

| run | CPU time |
|---|---|
| dc, 150 cycles, one corner | 19 to 22 min (7 s a cycle at slow) |
| int1, two runs of 22 cycles and the probes, merged extraction | about 5 to 9 min |
| int1, 10 mismatch samples | about 80 min in all |
| wakeup and startup, 32 cycles | about 5 min |
| trim search opening every deck | about 3 s (1.7 min before it ran on its own circuit) |
| stability, powerdown | under 1 min each |
| whole CI run, commit 325c4a4 | 56 min wall, 340 CPU-min |
| whole CI run, commit fa45350 | 30.4 min wall, 236 CPU-min |

The clean-clone CI of fa45350, with the trim search on its own circuit and the analog
configuration on the merged extraction, still misses the 30-minute and 200 CPU-minute aims; the
dc runs, which share the cores with everything else, set its length. The run has not been timed
on a 2-core machine.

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
