=====================================
cassar design review findings
=====================================

1 Findings on the plan
======================

An independent read of the plan, given only the requirements and the plan,
worked concrete cases through it. The table below lists each fault that it
showed, the fix that was taken into the design and the test or run that
covers it. A cover marked
"not built yet" stands on the pending list, signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim code found in a comparator deck is applied to the converter,
       whose seed draws other devices, so about 3.6 LSB of offset is left.
     - high
     - Each trim runs in the deck where it acts. The convert bench trims the
       whole converter (inputs at VCM, majority of D1) in a deck with the
       same instance order as its linearity deck. The trim bench trims the
       comparator alone. No code or offset passes between decks.
     - convert bench (dc_linearity), which prints the untrimmed offset, code
       and residual of each run and runs whole in CI; trim bench
       (trimmed_offset); model_agreement, where the model extracts its own
       comparator offset and trim step at the code that the converter's
       trim chose (R25).
   * - R2
     - READY taken from latched outputs never falls, and DEC read on READY
       rising reads a stale 1 at small residues.
     - high
     - READY is the XOR of the raw StrongARM outputs, which return to equal
       at every reset. The SR latch holds DEC, and the SAR control stores DEC
       on READY falling. Input bridges switch at VDDD/2 with no unknown band.
     - timing bench at slow_cold with residues of 0.05 and 0.5 LSB at D1, D9
       and D10, each code checked against the ideal (timing.code_error_lsb);
       cosim reset deck. The flow's hold check on DEC is not built yet.
   * - R3
     - A conversion stalled at the window end read its open bits as 0, so a
       zero input stalled at D1 gave 0 instead of 512.
     - medium
     - On a stall the pending bit reads 1 and the later bits 0, and DONE
       rises with CLK. The sine record puts no sample at exactly zero.
     - Icarus logic bench (READY withheld at each decision k = 1 to 11);
       logic bench around the model (logic_bench: READY withheld at each
       decision, four inputs each with a residue of 0.3 LSB there, code
       within 1 LSB and DONE with CLK); cosim stall deck (hangs at D1
       twice, D4 and D10).
   * - R4
     - A binary trim search leaves up to a whole step of residual, the 31 to
       32 carry sits where offsets cluster, and silent devices repeat one
       answer.
     - medium
     - After the search the trim measures codes c and c+1 and keeps the
       smaller residual. Codes 0 and 63 fail as out of range. Decisions see
       a seeded trrandom input noise sized from the comparator's .noise
       estimate, and each decision has a timeout.
     - trim tests (synthetic comparators in both signs, near the carry, a
       case where c+1 wins, beyond the range); trimmed_offset.
       A 64-code scan at tt read monotonic steps of 0.645 to 0.738 mV; it
       was a one-off run outside the configuration.
   * - R5
     - The model carried no sampled-input gain, so at the 90 % levels it
       would be off by about 14 LSB.
     - high
     - The model carries each side's top-plate parasitic and an end-to-end
       gain, offset and cubic term from a front-end transient at the same
       corner and seed, with the parasitic taken with the comparator in
       evaluation and in reset. The transmission gate is sized at
       slow_cold.
     - sampler bench prints Ron over 0.2 V to 1.0 V at slow_cold;
       model_agreement, where the convert bench prints the model's gain
       against the best-fit slope of its own levels: -0.05 to 0.00 % at
       the three corners and two seeds (signoff sim of the convert bench,
       the same as in CI); model tests of the fit and of the parasitic.
   * - R6
     - The 21.09 kHz record over 128 samples is not coherent, so a
       rectangular spectrum of a perfect sine reads 46 dB.
     - medium
     - Non-coherent records use a 4-term Blackman-Harris window with the
       lobes of DC and the fundamental excluded and harmonics folded.
     - measurement tests: an ideal tone at three phases reads at least
       75 dB, a -65 dBc third harmonic reads 65 dB, harmonics in both
       orders, a record of the wrong length fails.
   * - R7
     - With RST_N low from zero supply, Verilator sees no reset edge.
     - medium
     - Benches drive RST_N high for 100 ns after the supplies settle, then
       low until 1 us. The Verilator build uses --x-initial unique.
     - cosim reset deck (EN, UP, DN, DONE and the first code after the
       pulse); every converter bench uses the same frame.
   * - R8
     - DONE and DOUT left d_cosim in the same step, so a host capturing on
       DONE saw zero setup.
     - medium
     - After D10 the loop runs one more comparator cycle and DONE rises on
       its READY falling edge, about one cycle after DOUT settles.
     - Icarus logic bench and the logic bench around the model (DOUT stable
       from 10 ns before DONE rises until it falls); cosim reset deck
       (300 ns seen). The converter benches read DOUT at DONE rising.
       Open: when CLK ends a conversion within 10 ns of a stored decision,
       DONE rises with CLK less than 10 ns after DOUT changes. The logic
       bench keeps that case (clk_after_store) as a listed miss, and it
       stands in the pending list.
   * - R9
     - On the plan's run times CI did not fit its 120 minutes on two cores.
     - high
     - Two seeds a corner for the convert rows, short benches for the faults,
       minutes stated for every bench, converter records split into decks of
       one conversion that run side by side.
     - the bench times recorded in the README. The first whole runs did not
       finish in time. The job now runs whole, with the convert bench, the
       model's 30 runs, the flow and the gate-level power, in 51.1 min and
       99.2 CPU-min pinned to two cores and 19.9 min on six (R11).
   * - R10
     - The model_sfdr stretch is marginal with a 2 x 2 um unit, and an ideal
       noiseless quantiser at 21.00 kHz reads 67 to 71 dB.
     - medium
     - The model's noise stays on in its spectrum. The unit stays 2 x 2 um.
     - measurement test with an ideal quantiser at 21.00 kHz (67.6 dB SFDR);
       model_sfdr (stretch), which misses 72 dB on some seeds at every
       corner (pending, with its figures).

2 Findings of the second review
===============================

A second reading of the plan against the specification gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 32-sample sine record has bins 0 to 16. With the window, the lobes
       of DC and of the tone at bin 7 hide bins 0 to 10, so a fifth harmonic
       at -50 dBc (bin 3) and most of the noise go uncounted and a true
       52 dB reads above 56 dB.
     - high
     - The record is coherent (7 cycles in 32 samples), so it is measured
       with no window and every bin but 0 and 7 counts as noise and
       distortion. The window stays for the two non-coherent records.
     - measurement test: a coherent record with a -50 dBc fifth harmonic
       reads at most 50 dB; sine bench uses the coherent mode.

3 Findings on the first landing
===============================

The first cut of the whole converter was run from a clean clone, its
netlists and benches were read and one conversion deck was profiled. The
table below gives each fault shown there and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The clean-clone CI run took 73.6 min on 8 cores and 316 CPU-min,
       with every convert run cut at its time-out. A trim decision deck
       cost 30 to 40 CPU-s and a trim about 27 such decks.
     - high
     - Every bench is budgeted as decisions or conversions times timepoints
       times CPU a timepoint. Each trim runs in one ngspice session with no
       start-up per vote, and a vote ends once two decisions agree. The
       comparator-alone trim is clocked from a kit buffer, and the
       converter trim keeps the 3 us track phase and ends each conversion
       soon after D1.
     - budget table in doc/notes/simulation-budget.md; trim bench over ten
       seeds in under a CPU-minute a seed; convert bench at every corner by
       hand. The drivers lost their decode into the SAR control's gate
       inverters (277 transistors instead of 362) and the decks end before
       the next track phase, which cut a conversion at tt from 114 to 86
       CPU-s. The whole CI job took 21.7 min on 8 cores and 66.7 min
       (114 CPU-min) pinned to 2 cores (README, run time). With the redrawn
       comparator (R18) and a converter trim of 33 to 35 decisions, the
       convert bench runs whole in CI, about 7.6 CPU-min a run at
       slow_cold, and a conversion at tt costs 32.2 CPU-s in a deck of 8.
       The whole CI job took 12.8 min and 85.6 CPU-min on 8 cores, and
       43.0 min (83.9 CPU-min) pinned to 2 cores (README, run time).
   * - R12
     - No deck converts two samples in a row, so no row shows the array's
       return to VCM or the loop's recovery between conversions.
     - high
     - The sine record in decks of at least 8 conversions, the convert
       levels alternating between the ends of the range, and a timing case
       of full scale followed by a near-edge level at slow_cold.
     - sine bench in 4 decks of 8 conversions (SNDR 62.6 dB, the codes of
       the single decks), timing bench in 2 decks of full scale and three
       near-edge levels (margin 4.40 us at slow_cold), convert bench with
       its 8 levels in one alternating deck at three corners and two seeds,
       all in `signoff run` (CI runs of the README, section 4). The first
       attempts stopped on a too-small timestep (R15) and waited for the
       ready detector's trip stage to be mended. The trim sessions take up
       to 150 conversions in a row at the product's track phase, but read
       D1 alone.
   * - R13
     - The VCM switch reads 129 kOhm near VCM at slow_cold and needs about
       1.4 us of the 3 us track phase to return the 128-unit group.
     - medium
     - Show the return in a driver bench figure and in the consecutive
       decks, and resize the switch if it does not settle to 0.1 LSB in
       half the track phase.
     - driver bench (vcm_return_* figures), schematic. The 0.3/0.5 um
       switch needed 1.47 us at slow_cold and, with mismatch, 1.51 us on
       one of three seeds. At 1.2/0.5 um it needs 0.32 us (0.30 to 0.32 us
       over the seeds), for 3.3 fJ more a move at tt (note "Driver return
       to VCM"). The consecutive decks of R12 show the return between
       conversions, and the held bench the return of the held groups
       within a conversion (R22).
   * - R14
     - About 120 of the comparator's 150 devices are trim, 96 of them
       switch at every decision, and each binary weight shares one mismatch
       draw through m=.
     - medium
     - Each binary weight becomes one device of 2^k fingers. A design note
       weighs the kick lines against a static capacitive trim, and the
       cell's devices and ports are frozen before the bank is drawn.
     - trimmed_offset; doc/notes/comparator-trim-bank.md. The kick lines
       gave way to a static bank of MOS gate capacitors, 63 MOS devices in
       the cell against 151, each weight one device of 2^k fingers.
   * - R15
     - A stopped run was retried with a looser tolerance (reltol 2e-4,
       maxord 2) than its deck states.
     - medium
     - Retries are tighter only (reltol 5e-5, then 3e-5) and counted as
       sim_retries in every converter bench and trim session.
     - sim_retries printed by every converter bench. Every converter deck
       now shunts each node with 1 TOhm, which removed the stops of the
       sine, convert and timing decks that had stopped, with the same codes
       on the timing levels and no retry. The stops left fell where the
       ready detector's trip stage trips inside one long step of its slow
       ramp; with its feedback device removed and 10 fF on db and dd, the
       sine bench (32 decks), the timing bench (6 decks, the same six codes)
       and the power deck ran with no stop (note "Too-small-timestep
       stops"). With the redrawn comparator the slow_cold convert stop did
       not come back. In the CI run on 8 cores the first timing deck stopped
       once, 0.81 us into the conversion of a +0.05 LSB level, and passed
       on its retry (sim_retries 1); no other deck stopped.
   * - R16
     - The top-plate parasitic is 6 to 8 % of Ctot against a budget of 5 %,
       so the code gain is 1.062 (slow_cold) to 1.082 (fast_hot) and the
       ±90 % levels sit 13 codes from the ends at fast_hot.
     - high
     - Bring the parasitic within its budget before the comparator is
       frozen, and print the gain and clipping level at each corner.
     - parasitic bench, schematic (note "Top-plate parasitic and code
       gain"). The halved sampler brings the parasitic to 84 fF a side at
       the sampling instant and 90 fF with the comparator at integration,
       and the code gain to 1.051 (slow_cold) to 1.065 (fast_hot), 50
       codes from the ends. Open: the rest over 80 fF lies in the 60 fF of
       wire estimates, which wait for the drawn array and top level. The
       datasheet gives the gain error and outer codes at each corner.
   * - R17
     - A measurement test held the 1024-point spectrum to 0.5 s of wall
       time, which a loaded CI machine can miss.
     - low
     - The test checks the spectrum alone, and `make measure-speed` records
       its time.
     - measurement test spectrum-4.

4 Findings on the plan of the next work
=======================================

A further reading of the plan for the corners and the drawn comparator gave
the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - On the first cut's figures the trims alone came to about 260 CPU-min,
       beyond the whole CI budget.
     - high
     - As R11, with the whole CI job held to 85 min on two cores.
     - budget table; the CI runs recorded in the README: 66.7 min pinned
       to 2 cores and 21.7 min on 8 with the convert bench cut at its
       time-out, then 12.8 min on 8 cores and 43.0 min (83.9 CPU-min)
       pinned to 2 with the convert bench whole.
   * - P2
     - Decks of 8 conversions would stop about 40 % of the time at the first
       cut's rate of stops.
     - high
     - The cause of the stops is found before long decks replace single
       ones (R15).
     - the consecutive decks of R12 in CI. Of the 7 long decks and 6
       convert runs of the CI run on 8 cores, one timing deck stopped once
       and passed on its retry (R15).
   * - P3
     - A CI target set for each configuration, before the model's share,
       breaks the 120 min limit.
     - medium
     - One target for the whole CI job.
     - the run times recorded in the README: with the model, the logic
       bench, the flow and the gate-level power added, the whole job took
       51.1 min pinned to two cores and 19.9 min on six, with SIGNOFF PASS
       on both configurations.
   * - P4
     - The comparator would be drawn while its trim bank is redesigned, and
       its ideal wire-load capacitors fail LVS.
     - medium
     - The layout starts with the input quad, integrating capacitors and
       latch. The trim bank is drawn once frozen, and the wire loads leave
       the schematic in the change that gives the cell its layout key.
     - layout/comparator.py draws the whole cell with its trim bank, and
       signoff/comparator.toml holds it to the kit's DRC and LVS (65
       devices) and trims the extracted netlist.
   * - P5
     - The findings on the first landing were cited before they were
       written.
     - medium
     - They are written as section 3 above.
     - this table.

5 Findings on the third landing
===============================

The third landing was run from a clean clone pinned to two cores, one sine
deck was profiled with the extracted comparator and with its schematic, the
convert bench was run at fast_hot with its levels unscaled, and a deck of
eight back-to-back conversions was run at slow_cold and fast_hot. The
extracted netlist, the circuits, the benches, the notes and the pending list
were read. The table below gives each fault shown there and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The extracted comparator has 207 MOS against 63 in its schematic
       (126 single-finger trim units, 24 dummies), so one conversion at tt
       cost 53.8 CPU-s against 33.4 with the schematic.
     - high
     - Each trim weight is one wide gate (5.12 to 0.15 um), the dummy rows
       of the quad are poly only, and 8 side dummies stay as devices.
     - extracted netlist of 77 MOS (note "Comparator trim bank redrawn for
       simulation time and trim range"); the sine bench of 4 decks of 8 at
       tt took 1,032 CPU-s, 32.2 CPU-s a conversion, against 1,397 CPU-s
       with the landed cell (hand runs of `signoff sim` under
       /usr/bin/time, four decks at a time on 8 cores); the CI runs of the
       README, section 4.
   * - R19
     - The convert bench applied its levels as code centres divided by an
       assumed gain of 1.06, so its outer levels were ±0.677 V, 84.7 % of
       full scale, and the fit could not see the gain or clipping.
     - high
     - Eight levels evenly spaced from −0.72 V to +0.72 V differential,
       applied as input voltages in one deck that alternates between the
       ends of the range. The bench prints the codes of the outer levels.
     - dc_linearity at three corners and two seeds in `signoff run`. The
       first run with the new levels, at fast_hot on the landed cell,
       read codes 19 and 1004 and 0.465 LSB on both seeds (gain 1.069).
   * - R20
     - DEC settled only 0.84 ns before READY fell at fast_hot on the
       extracted comparator, and no judged check watched it.
     - medium
     - The ready detector holds READY's fall about 4 ns at fast_hot
       (xh2p 0.15/8 um, xh3 0.15/1 um), which adds 2 to 9 ns to a decision
       cycle.
     - row dec_setup of signoff/cassar.toml (dechold bench, fast_hot, 5
       mismatch samples, at least 2 ns): 4.06 to 4.34 ns on the redrawn
       cell (note "Ready detector: DEC setup too short at fast_hot").
   * - R21
     - The drawn wiring added 29 fF to fp and fn and cut the trim range to
       14.2 mV at slow_cold. CLKC ran beside two fp-side control lines
       only. The 64-code scan predated the drawn bank.
     - medium
     - The integrating MIMs shrank to 2.3 x 2.3 um, so with 15.8 fF of
       wiring the node is 65 fF. CLKC runs between two VSSA shields, and
       couples 0.25 and 0.07 fF to the fp-side and fn-side lines.
     - trimchar scan of all 64 codes on the extracted cell, monotonic at
       the three corners: 21.05 and 20.15 mV from code 32 down and up at
       slow_cold, 26.7 and 25.9 mV at tt, 32.5 and 31.8 mV at fast_hot.
       The smaller node raised the .noise estimate to 218 uV rms at
       fast_hot against the budget of 200 uV (pending).
   * - R22
     - The driver bench tied every held group to the VCM rail, so the
       return of the held groups after a move was never timed.
     - medium
     - A design bench (held) with every group of one array on its own
       driver times the top plate to 1/4 LSB of each move.
     - held bench at slow_cold, schematic, 5 seeds: the C8 move settles in
       59.8 to 75.8 ns, C7 in 21.3 to 24.7 ns and C6 in 3.7 to 6.6 ns,
       against about 225 ns of settle delay, so at least 149 ns of margin
       (note "Held groups' return to VCM after a move"); the timing
       bench's six near-edge codes.

6 Findings on the fourth landing
================================

The fourth landing was run from a clean clone pinned to four cores and to
two, the routed SAR control was simulated at transistor level over two
conversions, a back-to-back deck was run on the extracted comparator at
slow_cold and fast_hot, and the SAR control, the power, trim and convert
benches and the datasheet were read. The table below gives each fault shown
there and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The SAR control stored each decision in three flops, clocked 34 of
       its 36 flops at every fall of READY through a tree of nine buffers,
       and took 4.03 uW of the 4.62 uW total at tt by OpenSTA, so
       power_stretch was missed and the figure of merit was 42 fJ a
       conversion step.
     - high
     - rtl/cassar_sar.sv redrawn: one latch a decision, open only in its
       own cycle and written once a conversion; four Gray-coded flops count
       the decisions, each clocked only when it changes, from a decode of
       the count; no clock tree or port buffer (notes "SAR control redrawn
       for energy", "SAR control: sequence re-encoded by synthesis", "SAR
       control: a clock gate enable that CLK could move" and "SAR control:
       clock trees that no load needed").
     - power bench at tt (power, power_stretch): logic 0.589 uW by OpenSTA
       (5.9 pJ a conversion), total 1.18 uW (CI run of the README, section 4);
       0.550 uW (5.5 pJ) at transistor level on the same netlist and edges
       by `make logic-power-spice`, against the plan's 4 pJ (pending:
       logic_energy_budget); logic bench, 0
       failures; flow bench, clean at both corners with the 5 % derate;
       cosim, Icarus and reset tests of `make test`.
   * - R24
     - The codes clip at about +-0.75 V, not +-0.8 V, because the code
       gain is 1.054 to 1.070 over the corners, while the datasheet gave
       0.2 V to 1.0 V an input and 1.5625 mV a code.
     - high
     - The datasheet gives the input range and the LSB that the codes give
       at each corner, from the convert bench's fitted gain. The drawn
       arrays of the plan that replace the wire estimates come later.
     - convert bench (dc_linearity, three corners, two seeds), which prints
       the gain and the outer codes; datasheet, section "DC accuracy",
       from the CI run of the README, section 4: +-0.759 V and 1.482 mV
       at slow_cold, +-0.754 V and 1.473 mV at tt, +-0.748 V and 1.461 mV
       at fast_hot.
   * - R25
     - The agreement run gave the model the converter's own measured
       residual and trim step, so an error of sign or scale in the model's
       own offset path, which model_sndr runs on, could not move
       model_error_lsb.
     - medium
     - The agreement run extracts the model's comparator offset and trim
       step with model/extract.py at the run's chosen code in the run's own
       folder. The model note's reason for the gain is corrected.
     - model_agreement at three corners and two seeds in the convert bench:
       1 LSB on all six hand runs of `signoff sim` (note "Model agreement
       through the model's own offset path"); a sign error in the model's
       offset planted by hand moved it to 2 LSB. That plant is not a planted fault
       of the configuration.
   * - R26
     - The trimmed offset was the reading that chose the code between c and
       c+1, so the smaller of two noisy readings was reported, with noise of
       a few tenths of a millivolt against 0.12 mV of margin.
     - medium
     - scripts/trim.py measures the chosen code again from 16 fresh
       decisions at inputs spread about the trip point and fits them with
       the comparator's known noise; the fit's residual and standard error
       are printed as residual_mv and residual_uncertainty_mv, and both
       rows are judged on it (note "Trimmed residual measured apart from
       the choice").
     - trimmed_offset and trimmed_offset_extracted, ten seeds each at tt:
       -0.55 to +0.45 mV with standard errors of 0.063 to 0.067 mV, against
       -0.36 to +0.68 mV for the readings that chose the codes (CI run of
       the README, section 4); tests/test_trim.py with a decision function
       of known offset and noise.
   * - R27
     - When a stalled decision resolves in the last decision cycle before
       CLK rises, the code lies half the next bit's weight from the ideal
       one, while the datasheet said within 1 LSB.
     - low
     - The datasheet states the bound (256 LSB after D1, 128 after D2,
       halving after each later decision) and why it is unlikely. DONE
       keeps its timing (P6).
     - datasheet, section "Pins and timing"; the logic bench's listed miss
       clk_after_store and pending row done_setup_clk_end.

7 Findings on the plan beyond the specification
===============================================

A reading of the plan of the stretch work and the 12-bit variant, with the
locked limits of the variant, gave the cases below. The plan took each in
before the work began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - DONE at least 10 ns after DOUT's last change also when CLK ends a
       conversion cannot hold while the logic bench asks DONE to rise with
       CLK, and 10 ns of delay cells at the fast corner takes 35 to 42 of
       them.
     - high
     - DONE keeps the extra READY cycle in a conversion that ends on its own
       and rises with CLK in one that CLK ends; clk_after_store stays a
       listed miss; the datasheet states its bound (R27).
     - logic bench: 0 failures, clk_after_store a listed miss in 10 of its
       30 conversions; pending row done_setup_clk_end.
   * - P7
     - The thermometer segments do not narrow the width of the midscale
       code, which the whole array's mismatch sets at D1.
     - medium
     - The plan states what the decoder improves (the step across each
       major carry, the mismatch error over a sine); the unit sets the
       code width.
     - rtl/cassar_sar.sv with BITS = 12: every path of D1 to D3 checked in
       Icarus (tests/logic/cassar_sar12_tb.sv) and through d_cosim
       (tests/cosim/segments12.sp); dc_linearity12 at three corners and two
       seeds, 0.39 to 0.77 LSB (CI run of the README, section 4). The code
       widths across the major carries are not measured: that histogram
       needs the 12-bit model (pending: cassar12_model_logic_flow).
   * - P8
     - A 3.3 pF array a side misses the budget's mismatch line of 60 uV
       over a -1 dBFS sine (about 78 uV mean, 126 uV worst of 40 draws).
     - medium
     - The 12-bit array takes the 10-bit unit of 2 x 2 um, 6.47 pF a side,
       about 51 uV mean.
     - circuit/cdac12.spice from circuit/cdac12.tcl, 1024 units of 2 x 2
       um a side; sine12_tt 75.8 dB at tt (CI run of the README, section
       4). The mismatch error over a sine is not measured apart from the
       other noise.
   * - P9
     - At 45 CPU-s a conversion the 12-bit rows add about 100 CPU-min, and
       a transistor-level logic run would add more, beyond the CI budget.
     - medium
     - A 12-bit conversion is measured on the first schematic before the
       benches are split; the decision margin's levels go into the
       slow_cold convert12 deck; the transistor-level logic power is a make
       target outside CI.
     - one 12-bit conversion at 60.7 CPU-s on the first schematic and 67
       CPU-s with the variant's own cells (simulation budget note); the
       near-edge levels in the slow_cold convert12 deck (decision_margin12);
       make logic-power-spice outside CI; the whole job with both variants
       took 40.4 min and 263.6 CPU-min on 8 cores, over the aim of 30 min
       (README, run time).
   * - P10
     - 4 pJ a conversion cannot be read by OpenSTA, which adds the flops'
       unconditional internal power on top of their conditional groups.
     - medium
     - The budget is 4 pJ at transistor level and about 6 pJ by OpenSTA,
       and the storage elements take their clock from a decode of the
       sequencer, not from READY gated a gate an element.
     - power bench at tt: 5.9 pJ a conversion by OpenSTA; 5.5 pJ at
       transistor level by `make logic-power-spice`, which misses the 4 pJ
       (pending: logic_energy_budget).
