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

At N = 8, 87 LSB is 28 MHz, so the div edge moves about 40 taps a cycle and the 32-tap TDC sees only a wrapped phase. The loop drove fine to 255 and never locked, with or without the raised gains. A hop now times out after 1023 cycles, keeps the switch on ref, and the sequencer searches that N again and repeats the hop once. This relocks, but in about 90 µs. Case: hop_relock_fine_off_+87.

## TDC normalisation at ff is 10% high (open)

The hand-typed ff calibration codes (3 and 24, from the TDC bench) differ by 21 taps where a 27.2 ps tap gives 23.0, so tdc_norm is 112 where 102 is right. The logic forms its result correctly from the codes. The offset is the TDC's and is mended there, not in the logic. Case: ff_tdc_norm_within_1_tap, a listed miss.
