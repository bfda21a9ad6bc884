# Bias trim

The integrator amplifiers are unit inverters on VDDA, which a PMOS header holds from VDD. Their
current moves with the process, and every part is trimmed once with TRIM[3:0], which sets how
many header fingers conduct. The header's replica slice has one unit for every eight in the
header and feeds VDDR. A diode-connected replica inverter of 18 amplifier units, one eighth of the
amplifiers' 144, sits on VDDR and returns its current I_REP through IMON. Because the replica
copies both the header and the amplifier units, I_REP mirrors the amplifiers' bias at each code.
The tester holds IMON at 0 V and reads that current. We step all 16 codes and keep the one whose
reading lies nearest the target.

## Tester sequence

The procedure is `::lisdra::trim_part` in scripts/trim.tcl. The wait is its `trim_settle`
(30 us), and the target is `i_rep` in benches/fixture.inc (160 nA). A high pin level is VDDH.

| step | action | levels | wait |
|---|---|---|---|
| 1 | Power the part at 27 C | VDD 0.5 V, VDDH 1.2 V | |
| 2 | Hold the clock | CLK low | |
| 3 | Enable | EN high | |
| 4 | Apply code N, from 0 | TRIM0 to TRIM3 set to the bits of N, TRIM0 the least significant | |
| 5 | Wait for IMON to settle | | 30 us |
| 6 | Measure | current into IMON, held at 0 V | |
| 7 | Repeat steps 4 to 6 | N = 1 to 15 | |
| 8 | Decide | keep the code whose reading is nearest 160 nA, the lower code on a tie | |
| 9 | Apply the kept code | TRIM pins left at its bits | |

A reading that is missing, not a number, or not positive fails the part at once, and no code is
kept. The specification holds the reading at the kept code within 30% of the target after trim.
The procedure returns that code and its reading, and the limit is judged on them by the row
replica_current. At typical the readings rise with the code, but the decision does not rely on
it, so a part whose readings fall with the code is trimmed the same way.

## Tester interface

The procedure reaches the tester only through a command prefix, called with one of these verbs.

| verb | arguments | action |
|---|---|---|
| supply | NAME VOLTS | sets VDD or VDDH |
| pin | NAME LEVEL | drives EN, CLK or TRIM0 to TRIM3 to 0 V (LEVEL 0) or VDDH (LEVEL 1) |
| settle | SECONDS | waits |
| measure | IMON | returns the current into IMON in amperes |

An error raised by the tester ends the procedure with that error.

## Bench

In benches/trim.tcl ngspice stands in for the tester, and the whole macro with the corner's
header and netlist stands in for the part. The bench keeps ngspice open in pipe mode and maps the
verbs as follows:

- A pin change is an `alter` of its source in the fixture. TRIM0 to TRIM3 go to 0 V or VDDH, EN
  is a level from time zero, and CLK is held by turning the clock gate off and setting the hold
  source.
- Each wait is a transient from rest (`uic`) that lasts the wait, because the macro's latches and
  pump leave the operating point without a solution. VDD ramps up over its first 2 us.
- IMON is the mean of the current in the 0 V source on IMON over the last 5 us of the wait.
- The corner's header sets both supplies, so the bench passes the corner's VDD and VDDH to the
  procedure and its supply verb only confirms them. The row replica_current runs at VDD 0.5 V
  and 27 C on each process corner, with that corner's VDDH (1.08 V at slow, 1.32 V at fast).

After the procedure the bench waits once more at the kept code and reads VDDA and VDDR over the
same 5 us. It prints these figures:

| figure | unit | meaning |
|---|---|---|
| trim_code | | kept code |
| imon_na | nA | IMON at the kept code, from the search |
| vdda | V | amplifier supply at the kept code |
| vddr | V | replica supply at the kept code |
| replica_error_pct | % of target | distance of imon_na from the target |

At typical (`signoff sim signoff/lisdra.toml trim --corner typical --samples 0`, schematic cells
with the drawn INT1) the bench kept code 3.

| trim_code | imon_na | vdda | vddr | replica_error_pct |
|---|---|---|---|---|
| 3 | 148.63 | 0.3255 | 0.3269 | 7.11 |
