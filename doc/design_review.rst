Design review
=============

The plan of the macro has been reviewed in three rounds. The second and third
rounds also took in cases from the first measurements of the storage cell and
of the sense amplifier, and from a trial of CACE, and the building of the
storage cell turned up two more. The tables below list each case, the fix we
adopted, the test or run that covers it and where that stands. The first round
ran no simulation, so its figures are hand estimates. Steps refer to the
section Order of work of the motif-ram architecture.

First review
------------

Every finding of the first review was fixed in the plan. B1 is covered by the
stand-in timing in the budget table. R5, B3 and L2, and R2 in part, are covered
by the column benches on the schematic, which run again on the extracted column
in step 4. The others are covered when the step named in the status column
builds the part and its bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - M6 precharges the gate of M7 only to VDD less a thick-oxide threshold.
       On SG13G2 at ss_cold that leaves about 0.2 V on a gate that needs
       about 0.8 V, so no word line ever rises.
     - The NOR precharge, the gate of M6 and the precharge of M8 run from
       VPP (3.3 V on SKY130, 2.5 V on SG13G2). The specification gains rows
       wordline_high and wordline_low at every corner.
     - decoder bench, rows wordline_high and wordline_low
     - planned, step 5 (wl_decoder with the decoder bench)
   * - R2
     - high
     - The dummy word lines fell with VD. After a read of 0 on the left the
       right dummy kept VR - VT in place of the half level, and the next read
       of a 1 went either way.
     - The dummy word lines get their own drivers on port DW, which fall at
       the end of equalize. The margin bench takes the dummy level from a
       real equalize and prints it.
     - margin bench with the dummy level printed at every corner, and the
       pattern bench
     - partly. The margin bench prints the dummy level after a real equalize
       on the schematic (issue 7), at tt with 40 samples on both kits, and on
       the extracted column in step 4. The dummy word-line drivers come in
       step 5 (wl_decoder with the decoder bench) and the pattern bench in
       step 7 (ram16x16 with the pattern bench)
   * - R3
     - high
     - The replica bitline idles at VR - VT and moves only 30 to 60 mV, which
       no logic gate detects. On SG13G2 it even idles below the switching
       point.
     - The replica is a charge-transfer path whose node is sized like a latch
       node and trips once it has fallen by the required signal. The delay
       trim adds capacitance on that node, and the replica drives both tails.
     - timing bench, row sense_enable_slack
     - planned, step 6 (replica, trims and calibration)
   * - R4
     - high
     - With Cs halved the SKY130 latch signal is still far above 20 mV plus
       3 sigma, so sense_margin misses cap_halved. It also misses a moderate
       latch mis-size.
     - We add the fault cap_halved_ratio, which bitline_ratio catches, and
       size latch_skew from a hand calculation of its offset. A fault that
       still passes keeps release = true and gets a ``miss:`` row.
     - fault checks of cap_halved, cap_halved_ratio and latch_skew, and the
       hand calculation
     - planned, step 4 (column benches on the extracted column, with the
       three faults)
   * - R5
     - medium
     - A ratio taken from the bitline dip reads high because the transfer
       device refills the bitline during the dip. A column drawn well inside
       the limit can then fail.
     - We measure with the transfer devices held off and compare once with a
       hand sum of the extracted capacitances.
     - read bench, row bitline_ratio, and the hand check in the tests
     - on the schematic (issue 7), and on the extracted column in step 4
   * - B1
     - high
     - The pattern short form and three Monte Carlo runs of 40 samples come to
       about 140 CPU-minutes a kit before DRC, LVS and the other benches. That
       is far past 60 minutes on two cores.
     - We time stand-ins on both kits first and aim for 45 minutes on two
       cores. Runs use KLU and one ngspice start per sample with alterparam,
       ram16x16 is extracted with capacitance only, and both configurations
       run side by side.
     - stand-in timing, one ngspice thread per run pinned to one core, in
       the budget table
     - covered by measurement. The projection from it, with the models
       loaded by section (P1), is about 64 minutes on two cores, past the
       limit, so the column benches of steps 2 and 4 and the benches of
       steps 5 to 7 must shorten their cycles
   * - B2
     - medium
     - Calibrating all 64 code pairs at three corners on two kits costs about
       115 CPU-minutes, and checking every pair against the 40-sample row
       would take about 38 hours.
     - Calibration runs at nominal. It picks the level code from eight reads
       and the delay code by bisection, in one ngspice start per condition,
       and the 40-sample row checks only the chosen code.
     - calibrate tests and the timing of make calibrate
     - planned, step 6 (replica, trims and calibration)
   * - B3
     - high
     - On SG13G2 a 20 fF cell that may droop by 150 mV holds for only about
       9 us against 0.33 nA of leakage, and less at ff_hot. A larger
       capacitor would more than double the stretch area.
     - VWLL is a port on both kits, at -0.2 V on SG13G2 and 0 V on SKY130,
       and M8 clamps unselected word lines to it. The retention bench holds a
       0 and a 1 against the worst bitline state and includes the gate
       current of the capacitor.
     - retention bench, row retention at 85 C
     - on the schematic (issue 7), and on the extracted column in step 4
   * - B4
     - medium
     - The full pattern form of about 290 cycles takes about an hour a run,
       which is past the 30-minute run limit of signoff and leaves no room
       for five runs a kit in one session.
     - Read-modify-write cycles bring it down to about 190 cycles, the cycle
       is shorter, minutes is set on the bench, and the release run starts in
       the background early in a session.
     - the full-form run recorded before a release
     - planned, step 7 (ram16x16 with the pattern bench)
   * - L2
     - high
     - Sense enable stayed on into equalize, so the low latch node drained the
       shorted bitlines. The dummy then ended up to 250 mV low at ff_hot, by
       an amount that changes with corner.
     - Both tails turn off when VD falls, before EQ rises.
     - margin bench with the dummy level printed at every corner
     - on the schematic (issue 7), at tt with 40 samples on both kits, and on
       the extracted column in step 4
   * - L3
     - high
     - Only the timing bench read the trim codes, and it looked them up by
       corner name, so the 85 C retention run at ss used the code for
       -40 C. A stale or incomplete table went unnoticed.
     - Every bench that depends on TD or TL reads the table, which is keyed
       by process, supply and temperature and holds the netlist digest. A
       missing entry, a condition with no passing pair or a stale digest
       fails the bench.
     - calibrate tests, one for each of the three failures
     - planned, step 6 (replica, trims and calibration)
   * - L5
     - medium
     - make test could sign off whatever GDS was left in the build, make macro
       returned 0 on wrong data, and the structure check passed a GDS in which
       it found nothing to check.
     - make test builds both kits first, make macro exits non-zero on a
       mismatch, and the structure check requires the expected counts and
       fails on a renamed label.
     - tests of make macro and of motif_ram.structure
     - guard-ring check done in step 3 (tests/test_structure.py, with the
       expected count and a renamed amplifier); shield check planned in
       step 4 and make macro in step 7

Second round
------------

The second round brings together three sources. A review of the plan against
the specification (Cases from a second review of the plan, on the project
tracker) raised S1 to S6, the first measurements of the storage cell raised C1
and P1, and a review of the plan change that followed them raised D1 to D5.
Figures marked as estimates are hand calculations, and D1 was checked against
the kits' simulated thresholds.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - high
     - A long precharge (PRE high for 10 us) lets the charge-transfer device
       creep into subthreshold. The first read after a long idle then builds
       only about 9 mV in 15 ns and can lose a stored 0.
     - The slice idles after equalize with PRE low. The minimum and maximum
       PRE width and the rest of the cycle are given in the design note Column
       and in the one cycle file that the column benches share. Only the read
       bench reads after 10 us of idle with PRE low, at every corner.
     - read bench, a read after 10 us of idle with PRE low at every corner,
       and the cycle with the minimum and maximum PRE width in the column's
       datasheet
     - on the schematic (issue 7), and on the extracted column in step 4
   * - S2
     - high
     - Codes chosen per process, supply and temperature cannot be used in
       practice, because TD and TL are static inputs and the macro has no
       sensor.
     - Calibration picks one TD and TL pair per process that passes at every
       supply and temperature, and every bench of that process uses it. Only
       the replica trip times stay per condition.
     - calibrate tests, and every bench that reads TD or TL
     - planned, step 6 (replica, trims and calibration). calibrate is not
       built yet
   * - S3
     - high
     - The retention bench ages the cell but not the opposite dummy it is
       compared with. The dummy word lines also have no low rail, and at 0 V
       on SG13G2 a dummy leaks 0.33 nA.
     - The bench ages the opposite dummy for the same time in its worst
       bitline state and takes retention from the difference that remains.
       The dummy word lines rest on VWLL.
     - retention bench, row retention, with the opposite dummy aged in its
       own worst bitline state and the dummy word lines on VWLL in the
       column's testbenches
     - on the schematic (issue 7), and on the extracted column in step 4
   * - S4
     - high
     - Every read of the pattern test is merged with a write, so nothing
       shows that a read on its own restores the cell.
     - The pattern bench adds read-only cycles with WE low. Each address is
       read at least twice in a row holding a 0 and again holding a 1, and
       every read is checked.
     - pattern bench, two reads in a row with WE low, rows pattern and
       pattern_mismatch
     - planned, step 7 (ram16x16 with the pattern bench)
   * - S5
     - medium
     - In precharge every NOR is high, so each M7 ties its word line to VD
       while each M8 pulls it to VWLL. With VD low at 0 V on SG13G2 a current
       flows from VD to VWLL and the word lines sit above -0.2 V.
     - The port table defines the low level of VD as VWLL. The decoder bench
       checks every word line and the VWLL current during precharge.
     - decoder bench, row wordline_low and the VWLL current in precharge
     - planned, step 5 (wl_decoder with the decoder bench)
   * - S6
     - high
     - In a copy with a planted fault (cap_halved, latch_skew,
       cap_halved_ratio) the stale-digest check of the calibration table fails
       before anything is measured. The fault then looks caught even if the
       bench is blind to it.
     - A faulted copy keeps the committed codes and updates only the digest.
       A fault counts as caught only when its bench prints a figure outside
       the limit.
     - fault checks of cap_halved, cap_halved_ratio and latch_skew, on a
       faulted copy that keeps the committed codes and trip times
     - planned, step 4 (column benches on the extracted column, with
       cap_halved, cap_halved_ratio and latch_skew) and step 6 (replica, trims
       and calibration)
   * - C1
     - high
     - On SG13G2 the thin plate oxide tunnels. With the plate at VDD a stored
       0 charges up by 150 mV in 0.42 us at ff_hot, against 10 us of
       retention. A larger capacitor does not help, because the current
       scales with the gate area too.
     - The SG13G2 capacitor is the thick-oxide sg13_hv_nmos with its plate
       on VPP. The kit table names the oxide and the plate supply, and the
       loader refuses a thin device where the table asks for thick oxide.
       The pair grew from 3.08 to 7.68 um2, to 10.71 um2 when the strip was
       widened to 0.8 um for the column, and to 11.32 um2 when the capacitor
       was lengthened to 2.0 um for the bitline over the sense strip.
     - hold test of the storage cell at ff_hot on both kits, and later the
       retention bench
     - fixed. The hold test gives 88 us for a stored 0 and 76 us for a
       stored 1 at ff_hot with the 0.8 um strip and the 2.0 um capacitor
       (design note Storage cell). The model of sg13_hv_nmos carries no gate
       current, which we have not compared with foundry data
   * - P1
     - medium
     - The stand-in timing charged about 6.7 s for every SKY130 ngspice
       start, because the decks loaded the whole combined library with
       ``.lib``. That put the CI projection at 71 minutes on two cores.
     - Every deck loads the models as the sign-off tool writes them, the
       section's own lines with nested calls written out, through
       motif_ram.simulation.
     - model-line tests, and the start cost in the budget table
     - fixed. A start costs 0.43 CPU s on SKY130 and 0.06 s on SG13G2. The
       projection is 64 minutes on two cores, still past the limit
   * - D1
     - medium
     - At ss_cold the gate of M7 precharges to VPP less the threshold of M6
       with body effect. A hand estimate of 1.27 V for that threshold would
       stall the SG13G2 word line near half of VD. The kits' simulated
       thresholds with the source high (0.92 V on SG13G2, 1.25 V on SKY130)
       leave about 0.5 V and 0.3 V of headroom at the end of the pulse with a
       coupling of 0.85, so the bootstrap holds, but narrowly.
     - The decoder bench starts by printing the precharge reached and the gate
       needed at ss_cold. A pre-boost capacitor on the gate of M7 is the
       fallback, and the pattern test reads through the real decoder.
     - decoder bench at ss_cold
     - planned, step 5 (wl_decoder with the decoder bench)
   * - D2
     - high
     - Calibrated to zero slack against 20 mV plus three sigma of the latch
       offset alone, the margin row ends up near 10 mV. The transfer pair's
       mismatch also spreads the signal (about 8 mV sigma, estimate), and
       the worse read loses half a level step.
     - The required signal is 20 mV plus three sigma of the margin row's own
       figure plus half a level step.
     - the margin bench's figure, then the timing bench. Until calibrate
       exists, the kit tables hold the required signal that the retention
       bench uses, 20 mV plus three sigma of the margin row's figure, with no
       level step yet
     - partly. The margin bench's figure exists on the schematic (issue 7),
       and the timing bench comes in step 6
   * - D3
     - high
     - Counted from the bench definitions, margin samples of five cycles and
       pattern runs of twenty cycles take both kits to about 72 minutes on
       two cores.
     - Each margin sample is one transient that holds a priming half cycle
       and the offset search. Only the read bench, which runs without
       mismatch, reads after idle, the pattern short form is sized by count,
       and the budget table counts cycles before we claim the budget fits.
     - margin bench with one ngspice start a sample, the counted cycles in
       the budget table, and the CI time under taskset -c 0,1
     - partly. Each sample runs the priming write and both reads in one
       transient, but the offset search runs as nine short transients after
       it in the same start, and a sample costs about 17 CPU seconds, some 14
       column cycles. The projection in the budget table is 71 minutes on two
       cores, past the limit
   * - D4
     - medium
     - If a condition with no passing pair fails every bench, one failing
       crossing at ff drops the ff pair. That blanks four CI rows that may
       each pass, and the ff fault checks with them.
     - calibrate always writes the best pair with a pass flag per condition
       and fails as a check of its own, listing the failing condition with
       its figure. The benches still print their figures.
     - calibrate tests
     - planned, step 6 (replica, trims and calibration)
   * - D5
     - low
     - With the plate on VPP, a floating SG13G2 storage node rises at
       power-up towards VPP less the capacitor's threshold, about 1.3 V at tt
       and 1.7 V at ff_hot (estimate). That is above the core device's 1.2 V
       until its row is accessed, and the replica's cells start there too.
     - The datasheet gives the supply order and the start-up sequence. A
       power-up bench follows them and checks the core-device terminals and
       the replica's first trip.
     - power-up bench
     - planned, with wl_decoder and the replica. No step of the order of work
       names it yet, so it is not yet scheduled

Third round
-----------

The third round started from the first laid-out sense amplifier, whose
measurements are in the design note Sense amplifier. Its own figures, runs of
the column benches with the extracted amplifier that the design work had not
used (the extreme corners, a second Monte Carlo draw with seed 7331 and a sweep
of the sense delay), the schematic read bench at eight corner crossings and a
check of the new primitives in reuse and abutment gave M1 to M7. The plan
change that followed puts a compact mirror-symmetric amplifier at the slice
pitch in a sense strip with shielded bitline tracks and a slot. It also reads
with one sense delay per kit near the signal's peak, holds the word line for
the restore and makes a margin sample cheaper. A reviewer who had no part in
that change found E1 to E4, which are hand calculations and have not been
simulated. A trial of CACE 2.13.0 on a copy of the column's read bench (both
kits, schematic source, three corners) gave K1 to K3 for the datasheets of
step 8. The figures of M1 to M7 are those reported with the cases, and only the
capacitances and the 40-sample margin at tt are also in the design note Sense
amplifier with the runs that made them. The sense delay and the restore are now
in the cycle (design note Column, section Sense delay and restore). No
requirement was eased in this round.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - M1
     - high
     - In the first layout, placed in rows and joined by a channel router,
       each latch node carries 2.4 to 2.5 times the capacitance of its
       devices, and the peak signal drops to about a third. On SKY130 the
       margin row (mean less 3 sigma of 40 samples at tt) held by 1.6 mV with
       the fixed seeds and came to 16.9 mV with seed 7331, below the
       specification's 20 mV. With 10 samples the same figure was 18.2 mV at
       ss_cold and 12.2 mV at ff_hot.
     - A compact core, mirror-symmetric by construction and placed by
       explicit geometry, in which each latch node carries at most 1.4 times
       the capacitance of its devices.
     - sense-amplifier capacitance bench, and the margin row on the extracted
       column
     - partly, step 3a. The compact core carries 1.53 times its devices'
       capacitance on SKY130 and 1.66 on SG13G2 at every corner, short of
       1.4, and the test stands in signoff/pending as a miss. The margin row
       with the extracted amplifier is 126.7 mV and 323.1 mV (design note
       Sense amplifier, section Targets)
   * - M2
     - high
     - TAIL couples 0.31 fF into one latch node and 0.61 fF into the other.
       That makes a systematic offset of about 17 to 20 mV on SKY130 at every
       corner, and the offset moved by tens of millivolts between placements
       that differed by less than a micrometre.
     - Each device and wire on a latch node has a mirror twin on the other
       node, and every control that switches during the decision reaches both
       nodes alike. Summed over those controls, the couplings into the two
       nodes differ by at most 0.025 fF, and the offset without mismatch is at
       most 3 mV.
     - capacitance bench, and the margin bench without mismatch at every
       corner
     - fixed in the layout, step 3a. The summed coupling is +0.011 fF on
       SKY130 and -0.0004 fF on SG13G2, the systematic offset 1.8 to 2.4 mV
       at every corner (design note Sense amplifier, section Targets)
   * - M3
     - high
     - The amplifier fails DRC against a storage pair and against a second
       amplifier. Its ring's implant stops 0.01 um inside the edge on SKY130
       and 0.075 um on SG13G2, which breaks psdm.1 and pSD.b, and on SG13G2
       its diffusion breaks TGO.b against the pair's thick-oxide marker, which
       runs to the pair's edge.
     - Each layer at the amplifier's edges either runs onto the edge or stays
       at least half its rule inside, and the SG13G2 diffusion keeps 0.27 um
       from the left and right edges. Tiles of the amplifier with storage
       pairs and with a second amplifier are signed off as cells.
     - DRC of the tiles on both kits
     - fixed, step 3a. sense_strip, sense_strip_stacked and
       sense_column_piece pass DRC and LVS on both kits
   * - M4
     - high
     - The amplifier is 23 storage pair heights tall on SKY130 and 17 on
       SG13G2. Slices stacked at that height would leave their storage rows
       as far apart, and the word lines, which join only by abutment, would
       break between slices.
     - k amplifiers stand side by side in a sense strip, each k pair heights
       tall, with the bitline tracks of all k slices over them and a slot
       parameter. The slices stack at the pair height.
     - the macro's layout, with the word lines' continuity checked by LVS
     - partly, step 3a. The amplifier is 14 pair heights on SKY130 and 10 on
       SG13G2, in a strip of as many amplifiers. Word-line continuity by LVS
       comes with the macro in step 7
   * - M5
     - high
     - The small tail fires 3 to 6 ns after the word line, early in the
       transfer, while the weaker signal still grows by 1.2 to 2.5 times up to
       8.5 to 9.5 ns. The window really ends when the word line falls, 11.5 ns
       after its half point. That cuts short the restore of a 0 and weakens
       the next read of a 1.
     - One sense delay per kit near the peak of the weaker signal, and the
       word line held until a 0 is back at 50 mV or less (below ground is
       fine). The read bench prints the restored level.
     - read bench at every corner, with the restored level
     - fixed in the cycle. The small tail fires 9 ns after the word line on
       SKY130 and 10 ns on SG13G2, the word line stays high at least 2.5 ns
       after the large tail, and the output latch is clocked by the large
       tail. tests/test_column_checks.py holds the restored 0 to 50 mV and
       DOUT to move after sense at every corner (design note Column, section
       Sense delay and restore)
   * - M6
     - medium
     - The deck picks the sense delay from VDD, so ss at -40 C with a high
       supply got the 3 ns meant for ff. On SKY130 the first 1 after idle
       then dropped to 47 mV (schematic).
     - One fixed delay per kit, until the replica sets it.
     - crossing study
     - partly. The decks take one delay per kit from the cycle file and no
       longer read VDD. The crossing study is planned in step 8 (load sweep,
       crossing study and CACE datasheets)
   * - M7
     - medium
     - On SG13G2 at fs, 85 C and low supply the signal of a 0 peaks at 81 mV
       3 ns after the word line and falls back to 65 mV by 7 ns (schematic,
       tails held off). At tt it keeps rising. We do not know why yet.
     - The crossing study keeps it as a row, or as a listed miss, until it is
       explained.
     - crossing study
     - planned, step 8 (load sweep, crossing study and CACE datasheets)
   * - E1
     - high
     - The strip is A / h wide for any k, and the longest bitline crosses
       nearly all of it. On SKY130, with 120 um2 and 0.2 fF/um, that run adds
       18 to 22 fF to the 51 fF of the schematic column, a ratio of 15.2 to
       16.2 against the specification's 15 at most.
     - Each kit keeps a bitline budget in its column note, starting from one
       extracted shielded strip track measured before the core is drawn. The
       budget sets the SKY130 area target of about 85 um2. Where it cannot be
       met, a larger storage capacitance or an output latch outside the strip
       are the choices.
     - the bitline budget in the design note Column, and the bitline_ratio
       row on the extracted column
     - fixed in the plan's way, step 3a. The strip track measures 0.261 and
       0.318 fF/um. The budget needs a 1.65 um capacitor on SKY130 and 2.0 um
       on SG13G2 (design note Column, section Bitline budget). The row on
       the extracted column comes in step 4
   * - E2
     - high
     - A neighbour in the same strip that reads a 0 dips its bitline by about
       60 mV next to ours for up to 100 um. The transfer device refills the
       coupled dip, so it lands on one latch node only, 4 to 16 mV for 0.01 to
       0.04 fF/um. The plan shielded the tracks only from below.
     - Grounded side shields run between all strip tracks, on met2 on SKY130,
       where met3 and met4 are too coarse for a track and a shield in each
       pair height. The shield check counts the run through the strip, and
       the margin bench adds cases with the neighbours holding the opposite
       data and with all data equal.
     - shield check, and the margin bench with neighbours
     - planned, step 4 (column layout, with the shield check)
   * - E3
     - medium
     - When the column is signed off alone, the tracks of the other slices
       float. That can stop ngspice from finding an operating point, makes
       them quiet lines on which E2 cannot show, and gives a ratio that
       differs from the macro's.
     - The other tracks are pins, and the benches drive them as neighbouring
       bitlines carrying the worst data.
     - column benches
     - planned, step 4 (column layout, with the benches on the extracted
       column)
   * - E4
     - medium
     - A tolerance of 0.05 fF on each net does not hold the offset to 3 mV.
       In the first layout 0.30 fF of imbalance from TAIL on a 16 fF node gave
       17 mV, so 0.05 fF on a 9 fF node gives about 5 mV, and the tails
       switch together, so their shares add.
     - The tolerance is 0.025 fF on the sum over all nets that switch during
       the decision.
     - capacitance bench
     - covered, step 3a. The after-sign-off coupling test holds the sum
       within 0.025 fF, and it passes on both kits
   * - K1
     - high
     - When a measure finds nothing, the vector keeps its earlier value and
       ngspice still exits 0. CACE then reported the stale figure as a pass,
       4.615 ns for a read of 1 that never reached its point. signoff refused
       the same deck.
     - Every measure in a CACE template makes ngspice exit non-zero when it
       fails. A test plants a failing measure and expects the datasheet run
       to fail.
     - CACE datasheet test
     - planned, step 8 (load sweep, crossing study and CACE datasheets)
   * - K2
     - medium
     - CACE goes on after xschem reports an error, such as an undriven node.
     - The datasheet run reads the netlister's log and fails on any error.
     - CACE datasheet test
     - planned, step 8 (load sweep, crossing study and CACE datasheets)
   * - K3
     - medium
     - On SG13G2 the Magic extraction that CACE runs itself leaves out
       ``pre_layout=0``. The model then adds its own overlap estimates to the
       extracted wiring, and the storage capacitance reads about 6 % high.
     - Datasheets take signoff's extracted netlists as their layout source.
     - CACE datasheets
     - planned, step 8 (load sweep, crossing study and CACE datasheets)

Found while building
--------------------

These came out of the first measurements of the drawn storage cell (C2), out
of a reuse check of the storage cell kept apart from the project (C3) and out
of a review of the SKY130 column benches (C4). C2 and C3 are in the design
note Storage cell.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - C2
     - low
     - Magic extracts the one-terminal capacitor with extra storage-node
       junction on both kits, about 0.1 to 0.2 fF with its leakage.
     - None on our side, because the extraction is the sign-off tool's. The
       storage-capacitance bench reports the node value with it included.
     - storage-capacitance bench
     - open as a caveat in the design note Storage cell. signoff found
       nothing failing under the two tool rows, so they left
       signoff/pending
   * - C3
     - medium
     - The storage cell failed DRC when mirrored (y with upper or lower edges
       meeting, x with plate against plate or tap against tap), and on
       SKY130 Magic attached the storage-node texts to a node of their own.
       The SG13G2 pitch was an odd number of grid steps.
     - Every shape at an edge runs onto it or keeps half its spacing, the
       pitch is an even number of grid steps, and the texts sit on the
       diffusion drawing layer.
     - tiles storage_tile, storage_tile_mirrored and storage_row_mirrored,
       signed off on both kits, and the label and pitch tests
     - fixed
   * - C4
     - medium
     - SKY130 benches read a first-cycle 1, stored higher than later writes
       leave it; stored levels follow VDD.
     - None; the row holds. The notes say both, the README the VDD hold.
     - design notes Sense amplifier and Column
     - open as a caveat
