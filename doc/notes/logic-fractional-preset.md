# Fractional preset

The loop filter's integrator starts from a preset in the filter's own 8.4 format (8 integer and 4 fraction bits of the fine code), so a loop that closes at its tuned code carries no static frequency error into the lock.

## Design

- `pll_logic` takes `fine_preset` as 12 bits, the preset times 16. `pll_cosim` and the loop bench's `loop_stimulus` take the same value as their parameter `FINE` (default 2048, fine code 128).
- When the loop closes, the integrator (8.12) is loaded with the preset shifted up by 8 bits.
- While the loop is open, the sigma-delta drives the preset's nearest whole code (half up, held at 255) and holds its residue at one half. The first closed-loop output on an unchanged code is then the open-loop code, and the modulator's running error stays within half an LSB of its input. With a residue of zero the first outputs would sit up to one LSB below the code.
- After the short lock of band search, the integrator itself is stored with its fraction. The filter output, which was stored before (rounded to a whole code), adds Kp times the last phase error, up to 1.4 LSB a tap at ss.
- A hop presets the filter with the stored 8.4 code of the new N. The div-side bank drives the nearest whole code, which is the code the open loop drives for that preset, so the DAC does not step when the bank is released.
- Register FRACTION (address 9) reads the fraction of the selected entry. A write holds a fraction that the next TABLE write takes, after which it is cleared. TABLE still reads and writes the whole code, so software that does not know FRACTION stores whole codes as before.

The anti-windup and saturation are unchanged. A preset of 255 15/16 is below the integrator's top (255 + 4095/4096), and the model test with that preset and a saturated TDC holds fine at 255 with no wrap, as does a preset of 7/16 at the bottom.

## Why

With Ki/Kp = 1/64 the loop's slow mode lasts about 64 reference cycles. An integer preset is up to half an LSB from the tuned code and holds the phase 0.5/Kp taps off until the integrator has moved by that half LSB, which is 0.36, 0.75 and 1.43 taps at ss, tt and ff (Kp of 1.40, 0.67 and 0.35 LSB a tap). The ff plant file's tuned code is 223.5003, so both integer presets there are exactly half an LSB off.

## Cases

Each case locks at N = 16 from the 12-step start (divider 12 taps late) with the preset at the tuned code, or half an LSB above or below it, rounded to sixteenths. The tuned code is the fractional code whose dither between the two codes around 800 MHz averages to 800 MHz in the plant's lock band. A case passes when, over the last 20 of 600 cycles, every TDC code is within ±2 of centre, the mean frequency is within 0.1% of 800 MHz and lock is asserted. The cap of 600 cycles is about three times 3·Kp/Ki.

The model closes `model/logic.py` around `model/plant.py` with the plant files tests/cases/model_params_{tt,ss,ff}.json (schematic block figures from the model bench). The logic bench replays each model run into `pll_logic` in Icarus and requires every output to match on every cycle, so the RTL's figures are the model's. The figures below are from `python3 benches/logic.py` at 7851cb0 (replay suite, 2 s, one process on an 8-core machine with 7 ngspice runs of other work going), and the model tests `python3 -m pytest -q tests/test_model_logic.py` at the same commit run the same cases.

Cycles from reset to the first cycle with lock asserted (32 cycles within ±2 taps are needed), and the phase over cycles 16 to 99, after the step has decayed:

| Corner | Tuned code | Preset | Lock after (cycles) | Phase, cycles 16 to 99 (taps) | Cycles at ±2 taps |
|---|---|---|---|---|---|
| tt | 45.0400 | 45.0625 | 41 | -1 to 0 | 0 |
| tt | | 45.5625 | 40 | -2 to 0 | 8 |
| tt | | 44.5625 | 42 | -1 to 0 | 0 |
| ss | 159.9233 | 159.9375 | 41 | -1 to 0 | 0 |
| ss | | 160.4375 | 41 | -2 to 0 | 2 |
| ss | | 159.4375 | 42 | -1 to 0 | 0 |
| ff | 223.5003 | 223.5000 | 41 | -1 to 0 | 0 |
| ff | | 224.0000 | 40 | -2 to 0 | 30 |
| ff | | 223.0000 | 44 | 0 to 1 | 0 |

All nine cases lock, and every replay matches the model on all 600 cycles. The last 20 cycles lie within 1 tap of centre at tt and on centre at ss and ff, with mean frequencies within 0.004% of 800 MHz.

The preset half an LSB high at ff spends 30 of cycles 16 to 99 at -2 taps, on the lock detector's window edge. The loop bench's settling run held about the same phase at ff with an integer preset (-1.7 to -2.1 steps from cycle 20, in the pending list's lock row), and its detector did not assert. The model's TDC has no noise, so a phase of exactly -2 taps stays inside the window here. With the fraction the same corner stays within a tap, so the half-LSB cases measure what an integer preset costs and are not the operating point.

The Verilator bench's linear DCO (lock code 128.3) gives three more cases from the 12-step start, with the preset at 128 5/16 and half an LSB either side. With the register defaults they lock after 41, 41 and 42 cycles (`python3 benches/logic.py` at 8d14578). At 7851cb0 that bench still ran kp 153 and ki 19, and they locked after 43, 42 and 44 cycles.

The stored codes now carry fractions. After calibration at tt the N = 16 entry is band 7, fine 45.0625 against the plant's tuned code of 45.04 (cocotb suite of the same run).

## Cost

Yosys's generic synthesis (`make -C tests/rtl synth`, no cell library) gives 4624 cells for `pll_logic` and 9483 for `skytileclock_logic` at d7009cd, against 4565 and 9130 at ea0f7c0. We did not break the difference down by block.

## Hop settling

The cocotb suite's hop cases write an entry off by each offset with the stored fraction kept. Their worst cycles to settle over 16 restart phases, from the code load until the per-period frequency stays within 0.1%, against the same suite at ea0f7c0 (`make -C tests/rtl cocotb` on an export of that commit, run by hand):

| Hop | Corner | ea0f7c0, offsets -87, -21, -3, +3, +21, +87 LSB | 7851cb0 |
|---|---|---|---|
| 800 to 400 MHz | tt | 126, 113, 116, 119, 115, 117 | 130, 127, 118, 119, 116, 115 |
| 800 to 400 MHz | ss | 113, 126, 114, 116, 112, 122 | 145, 152, 114, 116, 131, 148 |
| 800 to 400 MHz | ff | 165, 165, 162, 158, 134, 156 | 165, 162, 161, 150, 121, 151 |
| 400 to 800 MHz | all | 102 to 109 | 102 to 109 |

Every case stays within the bench's 200 cycles. The ss down hops moved by up to 36 cycles. We checked that this is not a slower loop with the model top and whole table entries (`analysis.hop_case` at ss from N = 16 to 8, restarts (k + 0.5)/16 for k = 0, 3, ..., 15, 400 cycles), which moves both ways between the two commits: 128, 125 and 150 cycles at ea0f7c0 against 134, 150 and 125 at 1ec1a68 for offsets -87, -21 and +87. At N = 8 one fine LSB is about 0.1% of 400 MHz, so the last period outside the tolerance depends on where the dither stands, and the sigma-delta's new start moves that.

## Planted fault

The logic's planted fault (watchdog armed by the enable register) applied to a copy of d7009cd gives `failures = 29` from `python3 benches/logic.py`, all in the cocotb suite, against `failures = 0` without it.

## Not run

- The loop bench's settling run and transistor run were not run with the fractional preset. The loop bench itself chooses the preset it passes as `FINE`.
- The OpenROAD flow was not run on the changed RTL.
