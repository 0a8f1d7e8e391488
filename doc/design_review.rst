Design review
=============

The plan was reviewed by reading, before any circuit was drawn, against the
specification alone. The reviewers worked concrete cases through it and
reported only faults they could show with a failing case. Their numbers are
hand estimates, not simulations. Every fault below changed the plan, and the
blocks were first written with the fix in place.

Where the covering test belongs to a part that is not built yet, the last
column says so, and the part stands in ``signoff/pending``.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Band search counted div with ref-clocked logic. At N = 16 the
       counter saw only the beat of div against ref, about 8 counts in 128
       periods instead of 120, so every band read slow.
     - serious
     - ``freq_counter`` counts in the div domain, with its window passed
       through two-flop synchronisers and a handshake read-back. div is a
       clock in the flow at 170 MHz.
     - Logic bench cases (cocotb with Icarus around the calibrating top)
       with div as a clock at 45, 50, 55, 60, 120 and 122 MHz, counts within
       1. Flow slack on div is not built yet: the flow is later work.
   * - R2
     - A free-running ckp through a chain longer than half a period left two
       or three transitions in the word, so TDC normalisation read 6 taps
       for a true 19 and the loop gain came out three times too high. One
       phase of ck also tied the gain to the duty cycle.
     - serious
     - A one-shot sends a single ckp edge per reference period into the idle
       chain. The word on that edge and on the next ckn rising edge differ
       by exactly half a period. Tap delay at least 23 ps at ff.
     - TDC block bench in calibration mode at tt, ss and ff, the two codes
       within 1 tap of 625 ps over the normal-mode tap delay. They differ by
       -0.6 taps at tt and -0.3 at ss, but by about -1.3 to -2.1 at ff,
       which is still open (``tdc_tap_delay_tt`` in ``signoff/pending``).
       The logic bench forms ``tdc_norm`` from the plant's calibration words
       at the three corners and checks the RTL against the model's
       arithmetic. At ff it reads 112 against 102 because of the TDC's own
       offset, a listed miss of the logic bench.
   * - R3
     - A binary band search at fine mid-scale could leave the target a whole
       band step from the chosen band, beyond the fine range. At ss no band
       reached 800 MHz at mid-scale and start-up flagged failure.
     - serious
     - Search with fine at code 32 and keep the largest band at or below the
       target, then search the fine code, then a short lock that records the
       fine code. Failure is judged at fine 0 and 255.
     - Logic bench band search for every N from 8 to 16 at tt, ss and ff
       with the stored fine codes within 16 to 239, and an unreachable
       target that must fail and flag it. The model's own cold start and
       calibration are not built yet (``model_cold_start`` in
       ``signoff/pending``).
   * - R4
     - With the low Ki/Kp needed for 1 dB peaking, a hop starting 21 LSB
       from lock took 3.8 to 6.4 us to settle.
     - serious
     - The locked fine code is stored for each N, and the gains are raised
       for a fixed count of cycles after a hop.
     - The model's ``hop_settling`` row, with the stored entry off by ±3,
       ±21 and ±87 LSB and the divider's restart swept over a DCO period,
       through the logic's own hop sequencer. From 87 LSB the phase-only
       loop could not pull in, so the hop sequencer now acquires frequency
       from realigned one-period TDC readings before it closes the loop.
       Logic bench hop cases at the three corners.
   * - R5
     - A ref toggle sampled on div can read alike three times in lock and
       raise a false reference loss. At ff during band search two div edges
       fall inside one ref period.
     - serious
     - The falling edge of ref sets a flag that the watchdog reads and
       clears. The watchdog is armed only while the loop is closed, and a
       hop loads N, band and fine together so div stays within 25 to
       55 MHz.
     - Logic bench cases with 100,000 locked cycles dithered by 1 LSB, band
       search at 122 MHz and an 800 to 400 to 800 MHz hop, none raising
       ref_lost, and a stopped reference detected within 4 periods: built in
       the logic bench (3.0 periods), and the model's ``refloss_detect``
       row.
   * - R6
     - With ref selected during a hop, a reference that stops leaves the
       switch's ref-side enable set and tile_clk static.
     - serious
     - ref_lost clears the ref-side enable at once, and the DCO side takes
       over. The held code is that of the current N.
     - ``buffer`` bench on transistors with ref stopped while selected,
       tile_clk resuming with no pulse under 0.55 ns. Logic bench case with
       ref lost 1 us into a hop (switch released, held code the current
       N's), and the same case in the model.
   * - R7
     - A follower V-to-I gives I = (Vctrl - Vgs)/Rdeg, and the threshold
       term moves band 0 to about 530 MHz at ss and 125 C.
     - serious
     - An amplifier forces Vctrl across the degeneration resistor, so the
       tail current has no threshold term.
     - V-to-I DC sweep against code at tt, ss, ff and ss at -40 C, with
       the zero-code intercept within 5% of full scale, and the ``osc``
       rows range_low and range_high at every corner.
   * - R8
     - Each ring node settles to only 0.72 to 0.84 of the static I*R before
       its input reverses, so an identical replica sets a swing 16 to 28%
       too low.
     - serious
     - The replica tail is scaled by repeated fingers, so the oscillating
       swing lands on VDD-Vref, and the loads keep an overdrive of twice the
       swing at 400 MHz.
     - ``osc`` bench swing at 400 and 800 MHz at every corner and at the
       two crossings. Ten mismatch seeds at tt on the ring testbench gave a
       one-sigma spread of 9% at 400 MHz, which is recorded in the ring
       notes. The swing row carries no mismatch samples.
   * - R9
     - An undithered fine step gives 4.5 ps of jitter and the code
       limit-cycles across the TDC dead zone. Control-path noise at 0.5 mW
       came to 12 to 17 ps.
     - serious
     - A first-order sigma-delta on 4 fractional bits at the ref rate, a
       2.0 mW control path with an amplifier V-to-I and RC-filtered nbias
       and vref, and jitter from the bit-exact loop with noise injected.
     - The model's ``jitter`` row at tt from the bit-exact loop with the
       ring, control-path, reference, TDC and sigma-delta noise injected,
       cross-checked against the linear sum, and swept over taps of 30, 33
       and 35 ps and code fractions of 0.1, 0.3 and 0.5 in the model tests.
       The row is not met: the control path's in-band noise (ntail diode
       and bias core, 10 kHz to 3 MHz) dominates (``doc/notes/model.md``).
   * - R10
     - Rounding of the TDC normalisation is 10% at a 60 ps tap, which with
       the DCO count put the bandwidth at 2.5 to 2.6 MHz at ss. At ff a
       21 ps tap overflowed the chain at 55% duty.
     - serious
     - Tap delay 33 to 35 ps at tt, at most 50 ps at ss and at least
       23 ps at ff, the half period taken between ckp and ckn edges, and a
       bandwidth target of 1.9 MHz.
     - TDC block bench tap delay at three corners, and the model's
       bandwidth and peaking rows at N = 8 and 16 at every corner, with
       ``tdc_norm`` formed from the calibration codes as the RTL forms it.
   * - R11
     - Measuring every block before a 20-minute loop run took about
       35 minutes, over the bench limit, and CI came to 47 minutes or more.
     - serious
     - The loop bench measures only what its loop needs and sets its time
       limit from a measured run. A 250 ns slice of the whole loop is timed
       at ff first, and the two-run form serves where a corner would pass
       30 minutes.
     - Wall time of each bench step printed in the CI log, and the timed
       runs recorded in ``doc/notes/run-time.md``. The ff slice is the
       transistor run at ff (262 ns of the whole loop): 1,706 s in a hand
       run of the bench at e677738 with four to five ngspice runs on 8
       cores, about 6.5 s per simulated ns with its operating points, and
       1,394 s (5.3 s/ns) in the clean-clone CI run at fcda05e. The bench's
       limit is 100 minutes from the hand run, about twice the slowest
       corner of that CI run (47 minutes at ff).

Second review
-------------

A second reading of the plan found the following case.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - ``model_error_pct`` averaged over the whole 125-cycle run and divided
       by the initial step. Most of the difference lies in the first
       15 cycles, so a model with twice the loop gain scored about 7% and
       a model that settles in one cycle about 14%, both under 20%.
     - serious
     - The rms difference is taken only from the step until the transistor
       error stays within one TDC step, and divided by the rms of the
       transistor error over those same cycles. The 20% limit stands.
     - Not built yet: the model and its comparison in the ``loop`` bench are
       later work. The rule is written into the loop bench description.

The rule of S1 is replaced by M2 below, which compares the per-cycle
corrections instead of the errors.

Review of the first loop
------------------------

The first landing was reviewed against the specification by reading its
netlists, loop bench and notes, by a clean-clone CI run and by short runs of
its decks with the machine's cores busy.

.. list-table:: Cases from the review of the first loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The lock rows were left out of CI on run times taken beside up to
       eight other ngspice runs. 100 ns of the transistor run took 210 s
       with the cores busy, so the loop bench is an hour a corner at worst.
     - serious
     - Runs are timed with at most one ngspice process per core, helpers'
       runs included, and the loop bench is in the configuration with its
       time limit set from such a timing.
     - ``lock_typical``, ``lock_corners`` and ``power`` judged in CI, and
       each step's wall time printed in the CI log. The timings are in
       ``doc/notes/run-time.md``. In the CI run at 5fd21f5 tt and ss
       locked in 52 and 49 minutes. At ff the whole loop deck found no
       operating point from the settled DCO. The whole-loop decks now hold
       every node at their start (``doc/notes/loop-ff-operating-point.md``).
       In the clean-clone CI run at fcda05e ``lock_corners`` was met at the
       three corners, in 40, 38 and 47 minutes at tt, ss and ff, and the
       whole CI run took 56 minutes. At 8e695bd, with the model comparison
       added, the corners took 40, 37 and 45 minutes and the whole CI run
       67 minutes.
   * - L2
     - The settling deck kept the output buffers, clock switch and tile
       load on transistors behind a low-swing oscillator stand-in, so every
       reference cycle cost 800 or more time points of the full deck.
     - serious
     - The settling run's stand-in stands for the ring with both buffers
       and drives a digital divider, so only div enters the analog deck.
       The TDC, reference buffer and code buffers stay transistors with the
       RTL in d_cosim. No TDC stand-in is left in the bench.
     - The settling run's wall time per cycle, printed in the CI log: 14.0
       and 13.2 s a reference cycle at tt and ss in the CI run at 5fd21f5.
   * - L3
     - The preset code came from a tuning run measured 80 to 120 ns after
       the operating point, and the loop then ran about 0.25% fast.
     - serious
     - Each tuning run settles for 300 ns from its own operating point, and
       the preset is then run on the loop's own loads and corrected there.
       The oscillator and its buffers start the transistor run from the
       voltages settled at the preset. Most of the 0.25% came from the
       buffers' self-bias, and the loads moved the ring by only 0.16 MHz
       (``doc/notes/loop-tuning-settling.md``).
     - ``tuning_error_lsb`` of the ``loop`` bench, which must lie within one
       fine LSB for ``locked``. The open phase of the transistor run is
       printed beside it as ``open_error_lsb``.
   * - L4
     - ``count_ok`` accepted any code within 16 ± 6, so a TDC reading two
       steps wrong or a divider counting 15 or 17 passed.
     - serious
     - Every divider period in the transistor run must hold exactly N rises
       of ck_main, and every code must lie within 1 of the code
       floor(16 + (φ - φ16)/τ), with φ from the waveforms. The run starts
       5 TDC steps off.
     - ``count_ok`` and ``divider_ok`` of the ``loop`` bench, with unit
       tests in which one code is off by 2 and one divider period is 15 or
       17.
   * - L5
     - The fine code reached the ring late, and codes 137 to 144 moved it by
       0.59 MHz per LSB against 0.32 on the 64-to-192 slope.
     - serious
     - The model bench measures the step response and DNL at the major
       carries and the carries of bit 4 near the lock code, and the model
       carries them. A lag over half a reference period or a DNL over 1 LSB
       mends the fine DAC or the control path.
     - The model bench measures the carry steps (worst +0.43 LSB) and the
       code-to-frequency delay and lag at each corner, and the bandwidth
       and peaking rows carry them. The fine DAC's slow tail came from cells
       that switched their sources off, which kicked the filtered mirror
       gate. The cells now steer their current
       (``doc/notes/control-fine-dac-steering.md``). The delay that remains,
       12 to 31 ns, is the replica loop's and exceeds half a reference
       period. It is not mended (``fine_code_delay`` in
       ``signoff/pending``, ``doc/notes/ring-code-delay.md``), and the
       register defaults were lowered to keep the bandwidth centred with it.
   * - L6
     - The nbias and vref filters settle over 20 to 30 us after power-up,
       which every operating point hides, so a band search at once counts a
       moving DCO.
     - serious
     - The sequencer waits a fixed count of reference cycles, at least five
       of the slowest corner's bias time constants, before band search.
     - The model bench's bias power-up run at the three corners (1% in
       40.9, 50.6 and 32.8 us at tt, ss and ff), and the sequencer's wait of
       4096 reference cycles (82 us), checked by the logic bench's start-up
       case.
   * - L7
     - The band plan tops out at 950 MHz at ss on the schematic, and an
       extracted ring runs at 0.45 to 0.8 of that.
     - serious
     - A row of four delay cells with its return wire is drawn and extracted
       first, and its frequency ratio sets the top band.
     - The row drawn by ``layout/ring_core.tcl``, extracted with capacitance
       only and run in the osc bench by hand in place of the schematic ring:
       0.886, 0.898 and 0.875 of the schematic's top of range at tt, ss and
       ff, which still covers 400 to 800 MHz, so the top band was not
       resized (note "Ring core layout"). ``ring_core`` now carries its
       layout key, so the osc rows in CI run on the extracted core
       (capacitance only). In the clean-clone CI run at 302ab0f the top of
       range read 1261, 957.7 and 1639 MHz at tt, ss and ff (0.86 to 0.88
       of the schematic's), and every osc row was met.

Review of the changed plan
--------------------------

.. list-table:: Cases from the review of the changed plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - A mean-frequency clause over the ten transistor cycles fails a
       correct loop, because removing an 8-step phase error moves the mean
       0.12 to 0.20% off 800 MHz.
     - serious
     - The transistor run has no frequency clause. The preset is judged in
       the tuning step, and the run starts 5 TDC steps off, inside the lock
       detector's hold window, with the tile select on the DCO. The lock
       flag is not preset, because nothing in this version of the logic
       reads it and no figure of the run uses it.
     - ``tuning_error_lsb`` and ``locked`` of the ``loop`` bench.
   * - M2
     - An error-based model agreement passes loop-gain errors of -30% and
       +50%.
     - serious
     - Compare the per-cycle corrections over cycles 1 to 9, with the local
       fine step and lag measured at the preset for the model.
     - ``model_error_pct`` of the ``loop`` bench, from the preset's tail
       currents, delay and lag measured after tuning, with the model's logic
       leaving reset at the first reference edge as the transistor run's
       does. Unit tests on synthetic responses at 0.8 and 1.5 times the
       gain (22 and 38%).
   * - M3
     - A loop bench running two or three ngspice processes at once shares
       8 cores among 11 to 14 processes under signoff.
     - serious
     - The loop bench runs its ngspice processes one at a time, and its time
       limit comes from a timing under CI's load.
     - The bench's step wall times and the whole CI run's wall time in the
       README. At 8e695bd the run took 67 minutes and about 257
       core-minutes, over the 45 minutes and 200 core-minutes aimed at. At
       a1292b4 it took 41.8 minutes and about 191 core-minutes. The budget
       by bench is in ``doc/notes/run-time.md``.
   * - M4
     - Drawing the three leaf cells apart leaves the ring's return wire and
       the wires to the replica in no netlist.
     - serious
     - The drawn cell is ``ring_core``, with the row, its return wire, the
       replica and the amplifier, in place of the three leaves.
     - ``analog/ring_core.sp`` is the level that ``dco.sp`` instantiates,
       and ``layout/ring_core.tcl`` draws it as one cell with the return
       wire and the vrep and pgate wires inside (vrep 93 fF and pgate
       0.74 pF extracted, against 2 and 5 fF estimated). ``ring_core`` is
       listed with its layout key in both configurations and the leaves
       carry no wire estimates, so the osc, buffer, model and loop benches
       simulate the extracted core. ``signoff/ring_cells.toml`` holds its
       drc, lvs and ``ring_swing`` (5.105% at tt in the clean-clone CI run
       at 302ab0f; 6.923% at ss and 6.107% at ff by signoff sim, note
       "Ring core layout"), and ``fault_layout`` failed its lvs in that run.
   * - M5
     - A window of ±1 about 16 + φ/τ leaves no room for the TDC's own
       offset, 1.3 taps at ff for a 30 ps longer stop path.
     - serious
     - The TDC step run finds φ16, the phase at which the code steps to 16,
       and each code is judged against floor(16 + (φ - φ16)/τ).
     - ``count_ok`` of the ``loop`` bench, with unit tests in which the
       offset is 1.3 taps and one code is off by 2.

Review of the calibrating loop
------------------------------

The calibrating loop was reviewed by reading its netlists, the loop and model
notes, the lock transient and the pending list, by a clean-clone CI run at
b53c319, and by a hand calculation of the model's loop gain, bandwidth and
jitter from its parameter files.

.. list-table:: Cases from the review of the calibrating loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - Jitter is 42.4 ps against 15 (model estimate at tt): the control path
       gives 40.8 ps, most of it from the undegenerated ntail diode whose
       flicker reaches all four tails, and the ring 15.0 ps.
     - serious
     - Degenerated long tails and ntail diode sized at the ss top band, the
       largest contributors of a per-device noise table cut to the lines of
       the architecture's jitter table.
     - ``make noise-tables`` (``benches/noise_tables.py``) writes the
       per-device table of the control path and the ring's split by device
       group, recorded in ``doc/notes/noise-tables.md``. The redesign (tail
       unit, doubled ring, quieter bias and V-to-I) gave 13.1 ps at tt
       without the swing loop (model bench, ``signoff sim`` on 268f898,
       model estimate) in five recorded attempts
       (``doc/notes/dco-noise.md``). The control path's lines are still
       missed, and ``jitter`` stays in ``signoff/pending``.
   * - C2
     - The ring's noise estimate has no known answer, so nothing shows the
       method right within a factor of two.
     - serious
     - A seeded white noise current of known density injected at the ring's
       outputs over at least 1000 cycles at 800 MHz, against the method's
       prediction for that source, within 2 dB.
     - The ``noise_method`` bench and the project's own row
       ``noise_method_error`` (at most 2 dB at tt): 0.39 dB on the first
       build's ring (``signoff sim`` on 4020389,
       ``doc/notes/noise-method.md``). Its first CI run on the redesigned
       ring stopped on a merge error, so the row is in
       ``signoff/pending`` until a run on that ring.
   * - C3
     - The N = 8 bandwidth is computed with the 800 MHz band's fine step. At
       tt band 1 steps 398 kHz per LSB against 319 kHz, so the N = 8 loop is
       about 2.64 MHz wide while the row reads 1.87.
     - serious
     - ``dco_norm`` counted on each N's band and stored with it, or a fine
       DAC whose unit follows the band current, and the model's rows on each
       N's own step.
     - ``dco_norm`` counts on each N's band, and the model bench measures
       the N = 8 band. In the CI run at 3435962 ``bandwidth_n8`` read 1.68
       and 1.73 MHz at ss and ff (its tt run stopped on a merge error), and
       1.89 MHz at tt by ``signoff sim`` on bbd9a0e. The logic bench checks
       the stored N = 8 factor against the plant's N = 8 band
       (``doc/notes/logic-calibration.md``).
   * - C4
     - A hop does not settle when the restarted divider's first edge lands
       outside the TDC, so ``hop_settling`` reads 20 us (unsettled) at tt and
       ff.
     - serious
     - Frequency acquisition of ±90 LSB that needs no in-span first code.
     - Acquisition by a count of div edges over 64 reference periods. The
       model's hop row and the logic bench run 16 restart phases, both
       directions and the stored code off by ±3, ±21 and ±87 LSB.
       ``hop_settling`` read 2.48 and 2.50 us at ss and ff in the CI run at
       3435962 and 2.70 us at tt on bbd9a0e. The 800 to 400 MHz hop at ff
       (5.24 us) and two logic-bench cases stay listed misses.
   * - C5
     - The transistor run drifts from its first cycle, about 0.45 LSB faster
       than the model's preset reading, which keeps ``model_agreement`` at
       25.5 to 39.3%.
     - serious
     - A frozen twin of the transistor run (codes tied to the preset, five
       cycles) gives the model its frequency, and any node it shows moving
       is started settled.
     - The frozen twin is built and anchors the model. Its drift is within
       0.04 TDC steps a cycle of the tuning at every corner, so it found no
       unsettled node, but it led to the code bits' dip at the start, which
       is now held. In the CI run at 3435962 ``model_error_pct`` was 26.1,
       7.85 and 58.3%, and the row stays pending
       (``doc/notes/model-agreement.md``). Part of the drift was a tolerance, not a
       node: ngspice cut trtol to 1 in the decks with d_cosim, and the
       transistor run's ring ran 0.3 to 0.5 MHz faster there than in the
       tuning runs at 7. The transistor run now keeps 7, and at tt its first
       seven corrections agree with the model's within 0.08 steps. In the
       clean-clone CI run at a1292b4 ``model_error_pct`` was 25.8, 27.8 and
       43.5% at tt, ss and ff, and ``model_agreement`` stays in
       ``signoff/pending`` (``doc/notes/model-agreement.md``).
   * - C6
     - The fine code reaches the ring 11 to 32 ns late, which the replica
       loop sets.
     - serious
     - A faster replica loop with at least 60° of phase margin with the full
       pgate load at every corner, delay and lag together at most 10 ns.
     - ``make replica_loop`` gives at least 61° of margin at every corner
       with the drawn and the doubled pgate load. The faster cascoded
       amplifier gave 5.74, 16.45 and 8.41 ns (model bench on bcd491f). At
       ss the current path's bit-0 step leaves it over 10 ns, and
       ``fine_code_delay`` stays in ``signoff/pending``.
   * - C7
     - The logic bench's corner files are hand-typed and keep the old fine
       DAC's slow tail.
     - serious
     - Corner files written from the model bench's CI run by a committed
       generator.
     - ``tests/cases/write_plant_files.py`` writes the three files from
       the model bench's runs, and the logic bench runs on them.
   * - C8
     - CI took 77 minutes at b53c319 against the aim of 30, with the loop
       bench started after the osc, buffer and model benches.
     - serious
     - The locked limits list the loop's rows first, so signoff starts the
       loop bench at once. The loop, model and buffer benches are cut
       without dropping a measurement, and each bench's wall time is tabled
       in the README.
     - The README's table of the clean-clone CI run at a1292b4: 41.8
       minutes and about 191 core-minutes, the loop bench 28 to 32 minutes a
       corner. The cuts (KLU, trtol 7 in the transistor run, runs that end
       on a done flag, shorter band search) and the bench-by-bench budget are
       in ``doc/notes/run-time.md``. With the frozen twin the loop bench
       took 30.8 minutes at tt in the CI run at 3435962 (``loop_bench_time``
       in ``signoff/pending``).
   * - C9
     - Lock at N = 8 has never run on transistors.
     - serious
     - The loop bench takes N, and a run at N = 8 at tt is recorded.
     - ``LOOP_N`` sets the loop bench's ratio (``make loop-n8``). Two runs
       at N = 8 and tt locked on transistors, power 3.70 mW
       (``doc/notes/loop-bench.md``).

Review of the changed plan, noise and hops
------------------------------------------

.. list-table:: Cases from the review of the noise and hop plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - N1
     - Tail degeneration sized at tt leaves the ss tail in triode: 0.3 V at
       350 uA grows to about 0.57 V at 560 uA with res high at 125 °C.
     - serious
     - The resistor is sized at the ss top band, so the tail keeps Vdsat +
       50 mV there.
     - The tail unit's resistor is sized at the ss top band.
       ``cover_high_mhz`` 876.9 MHz and ``swing_error_pct`` 6.0% at ss in
       the CI run at 3435962.
   * - N2
     - Saturated codes pull in only 8 to 11 MHz, so a stored code 87 LSB off
       slips for ever.
     - serious
     - Frequency acquisition of ±90 LSB that needs no in-span first code.
     - As C4.
   * - N3
     - The swing loop had no jitter line, while its amplifier alone gives
       about 3 ps.
     - margin
     - A 3 ps line, and the model takes the `.noise` of the set swing.
     - The model takes the swing loop as a source of its own, with the
       d ln f / d ln V that the model bench measures (-0.445 at tt). A
       replica cell of six first-build replicas and an amplifier at three
       times its current took the swing loop from 14.9 to 6.6 ps at tt
       (model estimate, model bench at 836e829), against the 3 ps line
       (``doc/notes/swing-loop-noise.md``). The line stays missed.
   * - N4
     - A 7 ps ring line needs about 19 mW at today's figure of merit.
     - margin
     - A 7.5 ps ring line reached through the figure of merit with widths
       scaled by at most 2.
     - Ring widths doubled: the ring's split is 4.8 ps and its figure of
       merit -150.6 dB at tt (``doc/notes/dco-noise.md``).
   * - N5
     - Twice the swing of load overdrive at 400 MHz asks 1.6 V at 800 MHz.
     - margin
     - Overdrive at least 1.2 times the swing at 400 MHz and pgate at least
       0.2 V at the ss top band.
     - pgate 0.35 V at 880 uA at ss. The overdrive at 400 MHz is about
       0.2 V, short of the rule, which triode loads with pgate at 0.2 V at
       the ss top band cannot meet (``doc/notes/dco-noise.md``).
   * - N6
     - The frozen twin was not in the run-time budget: ten cycles with the
       RTL cost about 340 s a corner.
     - margin
     - Codes tied by static drivers, five cycles, about 140 s.
     - The twin took 289 s at tt in the CI run at 3435962.

Review of the quiet DCO
-----------------------

.. list-table:: Cases from the review of the quiet DCO
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Q1
     - Three met rows (lock at ff, the lowest duty at ff, the noise
       method's known answer) were put on the pending list after a CI run
       missed them.
     - serious
     - The three rows leave the pending list and are met again through Q2,
       Q4 and Q5. The ``load_overdrive`` reason gives pgate at the ss top
       band as it is measured.
     - ``duty_low``, ``noise_method_error`` and ``lock_corners`` met at
       their corners in the clean-clone CI run at b0d2a6f (the run at fd17685 met them too).
       pgate is 0.222 V at 1155 uA at ss on the new V-to-I
       (``make replica_loop`` at 025b2c3).
   * - Q2
     - An integer preset holds the phase up to 0.5/Kp taps off (1.43 taps
       at ff), which with the 12-step start sits on the lock window's edge,
       and the settling run ended at 70 cycles.
     - serious
     - The integrator is preset with 4 fraction bits from the loop bench's
       tuning and from the code stored for each N (register FRACTION).
       The settling run is capped at 256 cycles and ends on the lock
       criterion.
     - Logic bench and model cases with the preset exact and 0.5 LSB off
       either way from the 12-step start lock at three corners (40 to 44
       cycles, ``doc/notes/logic-fractional-preset.md``). The loop bench
       locked at ff, tt and ss by hand (``doc/notes/loop-ff-lock.md``)
       and ``lock_corners`` at three corners in the clean-clone CI run at
       b0d2a6f.
   * - Q3
     - The extracted ring cannot reach 800 MHz at ss without a trim, and
       the V-to-I's pass device is in triode at the ss top code.
     - serious
     - Stage plates 4.1 um (the trim, about 54% of each node at ss),
       V-to-I resistors at w=7.5 for 0.11 V more on vs, band DAC base at
       w=10, and a ``node_cap_scale`` parameter on the ring's wire
       estimates.
     - The osc bench at ss with ``node_cap_scale=1.25`` reaches 800 MHz at
       band 13, fine 184, with no band compressed
       (``doc/notes/ring-extraction-headroom.md``). The pass device is at
       the edge of saturation at that code and still in triode at the
       very top code, which the note says.
   * - Q4
     - The duty at ff sat 1.6 sigma from 45%, and a sample's miss said
       nothing about the change that preceded it.
     - serious
     - The second inverter's pfet is 7.5 um, which centres the 400 MHz
       duty at ff. The cause was the ring's own 42.5% single-ended duty at
       band 0, not spread.
     - A 40-sample buffer run at ff (mean 47.09%, sigma 0.373, lowest
       46.35%) and 12 samples at tt and ss (``doc/notes/buffer-duty-ff.md``),
       and ``duty_low`` and ``duty_high`` in CI.
   * - Q5
     - CI took 62.5 minutes and about 333 core-minutes, beyond what a
       2-core machine finishes within two hours.
     - serious
     - The noise method runs on the ring with its bias held. The loop
       bench runs its transistor run, frozen twin and settling run side by
       side, with shorter band runs and a 150 ns code-192 run, the model
       bench runs its decks three at a time at 50 steps a cycle of their own
       band, the buffer bench places its search codes from its own
       frequencies and opens its 800 MHz window earlier, the osc bench
       guesses each run's period, and every bench but the loop runs under
       nice 10. Every ngspice run holds one of the machine's cores while
       it runs, and the loop's runs take a freed core first.
     - The README's table of core-minutes by bench from the clean-clone
       run at 6f9537f: 40.2 minutes and 251.4 minutes of user and system
       time on 8 cores (46.0 and 297 at f441ac5). The 45 minutes are met.
       The budget of about 200 core-minutes and the loop bench's 25
       minutes a corner at ff (29.3) are still missed (pending
       ``loop_bench_time``).
   * - Q6
     - The bandwidth rows took the band's mean step, while at ss the lock
       code sat on a carry 22% above it, and at ff they mixed two bands.
     - margin
     - The model takes the step between the two measured codes that
       bracket N times 50 MHz on the band that the logic's search picks.
       The fine DAC's bit 0 and 1 stacks were widened, which brings the
       carries into bit 2 and above from 0.25 to 0.44 LSB to within
       0.06 LSB.
     - ``bandwidth_n8``, ``bandwidth_n16`` and ``peaking_*`` at three
       corners in CI (``doc/notes/model-lock-step.md``).

Later findings
--------------

.. list-table:: Cases found after the landings
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - Band cells stopped their sources, so band changes kicked nbias. A
       reference lost as a hop settled held 1.01 to 1.35%.
     - serious
     - Band cells steer their current to vdd.
     - ``holdover`` at three corners, with losses as hops settle and end.
