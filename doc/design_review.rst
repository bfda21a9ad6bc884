Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
specification and the plan alone, and again after the first cells landed. The table keeps each
finding, its fix and the test or run that covers it. "Run" names the sign-off bench and corner
whose figure is quoted in the README; "not yet run" marks a run that has not been made, because
its bench or block is not built yet or because it was not run on the present cells.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - A 27 C trim fixes the inverter current, so VDDA must follow the thresholds. With small
       inverters the slow corner needed VDDA above VDD and the fast corner had no swing left.
     - Inverters sized so that ss reaches its current within the code range. The header is a
       trimmed series conductance of 0.3/12 um units. Slow (settling) and fast (gain, swing) are
       the binding corners.
     - Run: every deck prints trim_code, trim_imon_na and trim_vddr after its own search; the trim
       bench prints them at every process corner, and the int1 bench prints VDDA with the code
       held at every corner. The fast-process codes (0 to 2) take the inverter wells to VDDH and
       add sag fingers, which hold VDDA near 0.38 V at fast.
   * - R2
     - high
     - With the clock stopped the amplifiers sit off their trip points, so IMON during the search
       differs from conversion and decks of different size keep different codes.
     - The replica has its own 1/8 header slice (VDDR) gated by the same NAND outputs.
     - Run: the trim bench and the in-deck search keep the same code at typical. The comparison
       with the clock running is not yet run.
   * - R3
     - high
     - A_eff of about 0.47 A^3 gives 53 dB at a 20 dB inverter, under the 60 dB row.
     - Inverter loaded gain held high at every corner and measured.
     - Run: int1 prints aeff_db and a2_gain_db.
   * - R4
     - high
     - With a1 = 1/16 the integrators swing +-39 and +-47 mV a side and clip at the fast corner.
     - a1 = b1 = a2 = 1/32, c1 = 1/2.
     - Run: dc and dc_negative print int1_peak_mv and int2_peak_mv.
   * - R5
     - medium
     - The SNDR budget closed only at 66.2 dB with INT2 at 20 dB and the third harmonic in band.
     - INT2 loaded gain >= 26 dB; the model is judged at bin 79 of 2^16.
     - run: model at every corner (README)
   * - R6
     - medium
     - The INT1 settling budget ignored the real loads and the inverters' own capacitance.
     - tau <= 0.18 us at typical with real loads; >= 4 tau per phase at slow.
     - Run: int1 prints tau_a2_phase1_us and tau_a1_phase2_us.
   * - R7
     - medium
     - A ramp row could not judge +-3/4 of full scale within the run-time budget.
     - The typical-only row is a DC input at -3/4 of full scale.
     - Run: dc_negative at typical.
   * - R8
     - medium
     - VDDH gates holding outputs high through short off NMOS leak 11 to 17 nA at the fast corner.
     - Every VDDH gate that stays biased in power-down is stacked. In this kit a long NMOS leaks
       more than a short one at ff and 70 C (3.7 nA against 0.29 nA at 0.15 um width), so the
       stacks use minimum length, as the design notes record.
     - Run: powerdown at fast, VDD and VDDH apart, CLK at each level, TRIM 0000 and 1111.
   * - R9
     - medium
     - The a2 branch moved 50 fF times (Vfb - VINV) of common-mode charge into INT2 each cycle.
     - The two C_S2B input plates are shorted to each other while they transfer.
     - Run: wakeup and dc print int2_cm_mv.
   * - R10
     - medium
     - The wake-up band equalled the booster ripple, and the final value depended on the sampling
       phase.
     - VBOOST sampled just before each rising edge against the mean of its last 8 samples.
     - Run: wakeup prints each sample and wakeup_half_cycle_shift, the count with samples half a
       cycle earlier.
   * - R11
     - medium
     - ngspice on PSP is slow, so the run-time budget was optimistic.
     - Each whole-modulator run <= 15 minutes; CPU per cycle measured on the first deck.
     - Run: dc prints cpu_s_per_cycle; the README holds the run-time table.
   * - R12
     - high
     - CT beside CF in phase 1 shares its charge with the accumulator, so A_eff falls to about A^2.
     - CT goes from X2 to VINV in phase 1, so its whole charge enters CF; CF = 2.56 pF.
     - Run: int1 prints aeff_db at every corner (README). `make int1-slope` (the int1 bench with
       slope=1 at typical, outside CI, commit 550754b) took the code from 3 to 5: A2's gain rose
       from 34.25 to 34.53 dB and A_eff from 64.92 to 66.15 dB, a slope of 4.5 dB/dB. The step
       in gain is too small to pin the slope near 3; a wider step is not yet run.
   * - R13
     - high
     - Capacitance from X1 to ground divides A_eff by (Cs + C_X1)/Cs.
     - One small A1 of two unit inverters a side; top plates on X1; minimum X1 switches.
     - Run: int1 prints x1_cap_ff (devices and the estimate) beside aeff_db; the extraction of
       the drawn INT1 gives X1's wiring, and cds_integrator runs int1 on it.
   * - R14
     - high
     - No bench of the whole modulator had run.
     - All twelve blocks written; the whole macro converts at typical.
     - Run: dc and dc_negative at typical.
   * - R15
     - high
     - Each CMFB of four 0.8 pF capacitors loaded the integrators and leaked the state.
     - INT2's CMFB is sized from the common-mode error (about 0.25 correction a cycle). INT1's
       loop moves no charge on X2: A3 integrates the sensed common mode and drives X2 through
       CCM, so it cannot leak the differential state through X2. Small sinks on X1, driven
       from A3's output, carry the gate-tunnelling charge that arrives every cycle and the
       well ramp's charge at fast. On the extracted INT1 the wakeup deck reads a shrink of 0.760
       (INT1) and 0.941 (INT2) a cycle at typical and 0.97 at slow (CI of 587489f), short of
       2x a cycle; INT2's
       passive CMFB cannot go below 0.5 (design notes, common-mode shrink a cycle).
     - Run: int1 prints out_cm_mv and aeff_db with the loop in place; dc and wakeup print
       int1_cm_mv and int2_cm_mv, and wakeup prints int1_cm_shrink and int2_cm_shrink. The
       shrink stays listed in signoff/pending with three recorded attempts.
   * - R16
     - medium
     - CT's bottom plate on the virtual-ground side moves its parasitic between X1 and X2.
     - Top plates of Cs, CT and CH on the virtual-ground side.
     - Run: int1 on the extracted INT1 (cds_integrator, in CI) against int1 on the schematic
       (lisdra, in CI); the README gives both.
   * - R17
     - high
     - A1's own gate-drain capacitance between X1 and Y1 is never reset.
     - Cross-coupled neutralizing PMOS on A1.
     - Run: int1 prints x1_y1_residual_ff beside aeff_db; the extraction adds the wiring
       residual.
   * - R18
     - high
     - INT2 fed from X1N gives the loop the wrong sign.
     - INT2's positive input takes X1P.
     - Run: dc and dc_negative at typical.
   * - R19
     - medium
     - Y1 swings past the range over which A1's gain was specified once the trip offset adds.
     - VINV from a scaled copy of A1's inverter; the int1 run toggles the feedback every cycle.
     - Run: int1 prints y1_peak_mv.

Review of the drawn INT1
------------------------

The later review of the drawn INT1 and the corners raised R20 to R34. The one built so far:

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R22
     - high
     - At ss, 0.45 V and 0 C the boosted phases reach about 0.72 V, and the NMOS passing VREFP
       left Cs 30 mV short, so dc read 6.63% at slow on the extraction.
     - Input and reference switches complementary: a PMOS in a well on VREFP, gated from VDDH
       complements of P1B and P2B that are held high in power-down.
     - Run: dc at slow on the extraction, 1.88% (development run, design notes). A block deck
       printing the residue at each corner is not yet written; a development deck at slow read
       0.02 mV on the reference path and up to 0.17 mV on the input path.

Second review
-------------

A second reading of the plan raised S1 to S4; S5 came from a run of the macro on a chip's wiring.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - case
     - failing case
     - handling
     - state
   * - S1
     - At ff, 0.55 V and 70 C, VDDA near 0.15 V leaves 2.5 kT/q per device, so one inverter
       cannot reach the gain that the first integrator needs, whatever its size.
     - Codes 0 to 2, kept only by a fast process, take the inverter wells to VDDH and turn on
       sag fingers whose current rises as VDDA sags. The int1 bench at fast prints aeff_db,
       vdda, a2_gain_db and the phases' off levels.
     - run: int1 at fast (README)
   * - S2
     - A sinc3 decimator of ratio 128 has a gain of 2^21, so a constant-one stream wraps a
       22-bit output to negative full scale.
     - The decimator saturates +2^21 to 2^21 - 1, and its bench gets constant-one and
       constant-zero streams.
     - run: decimator bench, cases ones and zeros (README); the planted fault
       sinc3_saturation_dropped takes the saturation out
   * - S3
     - The allowed 30 mV comparator offset moves INT2 by 15 mV a side, past the swing over which
       its gain is specified.
     - comparator_offset_block over 10 fixed mismatch samples (commit 486a39b): 3 sigma 7.7, 8.4
       and 7.4 mV at typical, slow and fast, under 15 mV. INT2's PMOS are 0.5 um long, and
       int2_gain reads 34.50, 36.59 and 26.68 dB at +-35 mV a side at typical, slow and fast
       (development runs; 25.88 dB at fast with 0.3 um). The offset was not run again on the
       present cells. The model bench gives the model INT2's worst loaded gain over +-35 mV
       from the int2_gain deck at each corner, and prints sndr_offset_db with the 15 mV budget
       applied at the comparator.
     - run: model at every corner (README)
   * - S4
     - A valid strobe every 128 clocks from reset marks the first two sinc3 words, which are
       still filling, as valid.
     - valid stays low until three full windows after reset release; reset is held until 16
       clocks after EN rises; the bench checks the first valid word.
     - run: decimator bench, case first_valid and every case's first strobe (README)
   * - S5
     - At ngspice's default reltol of 1e-3 a whole-modulator transient at the slow corner stopped
       on "timestep too small", and no document named the sign-off's simulator options.
     - The datasheet's Results and the README's Tools name them.
     - documents only; no bench
