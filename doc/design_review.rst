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
     - Logic bench cases with div at 45, 50, 55, 60 and 120 MHz, counts
       within 1, and flow slack on div. Not built yet: calibration logic
       and the flow are later work.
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
       which is still open. The ``tdc_norm`` unit test on synthetic words is
       not built yet.
   * - R3
     - A binary band search at fine mid-scale could leave the target a whole
       band step from the chosen band, beyond the fine range. At ss no band
       reached 800 MHz at mid-scale and start-up flagged failure.
     - serious
     - Search with fine at code 32 and keep the largest band at or below the
       target, then search the fine code, then a short lock that records the
       fine code. Failure is judged at fine 0 and 255.
     - Model calibration for N = 8 to 16 at three corners, and logic bench
       cases at ss with N = 16, ff with N = 8 and an unreachable case. Not
       built yet: the model and the calibration logic are later work.
   * - R4
     - With the low Ki/Kp needed for 1 dB peaking, a hop starting 21 LSB
       from lock took 3.8 to 6.4 us to settle.
     - serious
     - The locked fine code is stored for each N, and the gains are raised
       for a fixed count of cycles after a hop.
     - Model hop row with the stored entry off by 3, 21 and 87 LSB and the
       starting phase swept over a DCO period. Not built yet.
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
       ref_lost, and a stopped reference detected within 4 periods. Not
       built yet: the watchdog is later work.
   * - R6
     - With ref selected during a hop, a reference that stops leaves the
       switch's ref-side enable set and tile_clk static.
     - serious
     - ref_lost clears the ref-side enable at once, and the DCO side takes
       over. The held code is that of the current N.
     - ``buffer`` bench on transistors with ref stopped while selected,
       tile_clk resuming with no pulse under 0.55 ns. The model and logic
       cases with ref lost during a hop are not built yet.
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
     - A ``.noise`` run of the control path at the 800 MHz code, recorded
       in the design notes. The model jitter row over tap delays and code
       fractions is not built yet.
   * - R10
     - Rounding of the TDC normalisation is 10% at a 60 ps tap, which with
       the DCO count put the bandwidth at 2.5 to 2.6 MHz at ss. At ff a
       21 ps tap overflowed the chain at 55% duty.
     - serious
     - Tap delay 33 to 35 ps at tt, at most 50 ps at ss and at least
       23 ps at ff, the half period taken between ckp and ckn edges, and a
       bandwidth target of 1.9 MHz.
     - TDC block bench tap delay at three corners. The model bandwidth rows
       at the worst rounding are not built yet.
   * - R11
     - Measuring every block before a 20-minute loop run took about
       35 minutes, over the bench limit, and CI came to 47 minutes or more.
     - serious
     - The loop bench measures only what its loop needs and sets its time
       limit from a measured run. A 250 ns slice of the whole loop is timed
       at ff first, and the two-run form serves where a corner would pass
       30 minutes.
     - Wall time of each bench step printed in the CI log, and the timed
       runs recorded in the design notes. The transistor loop was timed at
       tt. The ff slice was not run, because the tt figures already ruled
       out the one-run form, and the two-run form serves.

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
