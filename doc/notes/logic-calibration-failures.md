# Failures met in the calibrating logic

Each of these showed in the cocotb logic bench (tests/rtl/logic_cocotb.py) with the hand-typed typical plant. The bench keeps the case that showed it.

## Watchdog raised ref_lost when div ran under 25 MHz

The first watchdog kept the edge flag as one bit toggled by each ref falling edge. In a hop from 800 MHz the band fell before N, div ran at 31.6 MHz for one period, two ref edges fell between two div edges, and the flag read as unchanged. Two such periods asserted ref_lost. The flag is now a three-bit Gray count of ref falling edges, so any number of edges up to seven reads as seen, and each read is within one edge of the count. Case: hop_800_400_800_no_ref_lost.

## The hop sequencer took over the loop with its reset values

At the hand-over from calibration, the loop controls switched to the hop sequencer's registers, which still held band 0 and fine 0. div fell to 12 MHz and the watchdog, armed at the same edge, asserted ref_lost. The hop sequencer now follows the loop's N, band, preset and loop state while calibration drives them. Case: tt_running_at_n16.

## div reached 61 MHz after a hop from 800 to 400 MHz

With N, band and fine loaded on one div edge, the DCO took its 4 ns lag to fall from 800 to 400 MHz while the divider already counted 8, so the first period was 16.3 ns. The bank now loads band and fine first and a smaller N one div period later, which gave 28 to 51 MHz through the hops. A larger N still loads with the codes. Case: hop_div_25_to_55mhz.

## Stored fine codes carried the fine DAC's slow tail

The short lock first recorded its code 64 cycles after lock. The fine DAC's slow tail (70% overshoot, 3 µs in the plant) was still settling, and N = 16 stored fine 151 where the static lock code is 142. The record now waits 512 cycles after lock, which stored 144. The same tail took the DCO normalisation 10% off with 16 cycles of settling, so it waits 1024 cycles at each code. Case: tt_stored_codes_lock, tt_dco_norm_within_3_percent.

## A hop 87 LSB from lock did not relock

At N = 8, 87 LSB is 28 MHz, so the div edge moves about 40 taps a cycle and the 32-tap TDC sees only a wrapped phase. The loop drove fine to 255 and never locked, with or without the raised gains. A timeout after 1023 cycles with a second search relocked, but in about 90 µs. The hop now measures the frequency error from a realigned divider and corrects the code before the phase loop closes (frequency acquisition in the calibration note). The same hop locks 119 cycles after the write, and a 400 to 800 MHz hop 87 LSB off is within 0.1% by cycle 68 at three corners and four restart phases. The timeout and second search stay as a fallback. Cases: hop_relock_fine_off_+87, {tt,ss,ff}_hop_settles_fine_off_+87.

## Acquisition took the divider's restart offset for a frequency error

The first acquisition used the single code after each realignment as the frequency error. The transistor divider's first edge after align comes a divider delay plus part of a DCO period after the ref edge (7 to 42 taps at tt), which the cocotb bench's divider did not have, so the bench passed. The model's hop run, which sweeps that phase over a DCO period, read saturated late codes with no frequency error, and the steps drove the code up by 50 LSB each. Hops from a restart phase of 0.8 of a DCO period and more never settled. The acquisition now takes the slip between the first two codes after a restart, and the bench's settling cases restart the divider with the divider delay and four phases. A first form of the slip ended the acquisition on a small difference with one code saturated (-15 and -16), which is only a bound, and the model's hop at tt with +87 LSB and a restart phase of 0.44 then never settled. Only two codes in range now end it, and an early second code is bounded by the first. Cases: {tt,ss,ff}_hop_settles_fine_off_*.

## Acquisition rang with a gain of 1/G

The first acquisition moved the code by e/G. The plant's fine DAC gives 1.7 times its static step for microseconds and the ff tdc_norm is 10% high, so each correction overshot by 70 to 90% and the error changed sign from step to step. The acquisition took 7 to 8 steps and the hops settled in 151 to 179 cycles. The gain is now 0.7/G, which converges for a fast response from 1.0 to 1.9 times the static step. Cases: {tt,ss,ff}_hop_settles_fine_off_*.

## Raised gains held the frequency outside 0.1% after acquisition

With Kp doubled for 128 cycles after the hop, one tap of phase error moved the code by about 4 LSB at ss (0.9 MHz with the DAC's 1.7-times fast response), so the frequency of single periods left the 0.1% band until the raised gains ended. Settling read 130 to 154 cycles. Acquisition already brings the frequency within one tap per period, so the raised gains now last 32 cycles, which brought the settling of the first acquisition to 18 to 64 cycles. The short lock of the calibration keeps its 128 cycles. Cases: {tt,ss,ff}_hop_settles_fine_off_*.

## The parked divider kicked the integrator when the loop closed

While align is high the divider is parked, and the first TDC code after its restart is from a ref edge with no div edge, which reads as saturated (+16). Closing the loop at the fall of align fed that code into the filter at the first closed edge. The hop sequencer now holds the error at zero (`hold`) while the divider is parked and for the first edge after the restart. The short lock of band search still closes without the hold. It was not changed, and its stored codes pass the bench's checks. Cases: the calibrating-top replay and the hop settling cases.

## TDC normalisation at ff is 10% high (open)

The hand-typed ff calibration codes (3 and 24, from the TDC bench) differ by 21 taps where a 27.2 ps tap gives 23.0, so tdc_norm is 112 where 102 is right. The logic forms its result correctly from the codes. The offset is the TDC's and is mended there, not in the logic. Case: ff_tdc_norm_within_1_tap, a listed miss.

## An integer preset held the ff phase on the lock window's edge

This one showed in the loop bench's settling run at ff, not in the cocotb bench. The short lock stored the filter output rounded to a whole code, and the hops and the loop bench preset the integrator with whole codes. A whole code is up to half an LSB from the tuned one, which holds the phase 0.5/Kp taps off (1.43 taps at ff) until the integrator's slow mode of about 64 cycles has moved it. Together with the integrator's share of the 12-step start, the ff settling run sat at about -2 taps. The preset now carries 4 fraction bits, the short lock stores the integrator with its fraction, and the hops preset with it (see the note Fractional preset). Cases: the nine preset cases of the replay suite and their model tests.

## The Verilator bench kept the old gains

This one was found by reading the Verilator loop bench. When the register defaults returned to kp 176 and ki 22, that bench kept 153 and 19, and the reason given for its listed miss n8_fine_plus20 described the new defaults and the plant files, which that bench does not read. The bench now takes the register defaults, and the case locks after 557 of its 600 cycles, so it has left the list. Case: n8_fine_plus20.
