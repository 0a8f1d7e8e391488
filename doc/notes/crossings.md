# Crossings

Each block's shortest bench was run once, outside CI, at four crossings of the specification's ranges. Every figure here is from schematic simulation with junction areas and estimated wire loads, one nominal run without mismatch. The limits are the specification's. `make crossings` is meant to run the whole set one bench at a time and write a summary, but it has not been run as a whole. The figures below come from hand runs of the same commands, with the run folders named in each table.

| Case | Devices | res and cap | Temperature | Supply | How it runs |
|---|---|---|---|---|---|
| ss_n40C_1v71 | ss | high | -40 °C | 1.71 V | osc and buffer through `signoff sim` at ss_125C_1v71 with `--at temp=-40 --at vdd=1.71`, the other benches on a header from `benches/crossing_header.py` |
| ff_125C_1v71 | ff | low | 125 °C | 1.71 V | the same at ff_n40C_1v89 with `--at temp=125 --at vdd=1.71` |
| ss_125C_1v71_rclow | ss | low | 125 °C | 1.71 V | every bench on a header from `benches/crossing_header.py` |
| ff_n40C_1v89_rchigh | ff | high | -40 °C | 1.89 V | the same |

The divider and the TDC hold no kit resistor or capacitor, so at the two crossed-passive cases they are their CI corners (ss_125C_1v71 and ff_n40C_1v89). Their CI-corner figures stand for those cases.

The buffer failed at ss_n40C_1v71 and was mended (see the note on the buffer's cold corner). The oscillator and buffer figures below are for the mended buffer, and the figures before the change are given where they were run.

## Oscillator

osc bench. Runs in /work/runs/corners/final (mended buffer) and /work/runs/corners/pre (first buffer).

| Case | cover_low_mhz | cover_high_mhz | overlap_min_pct | swing_error_pct | supply_sensitivity | Result |
|---|---|---|---|---|---|---|
| ss_n40C_1v71 | 198.9 | 1061 | 24.16 | 4.07 | 0.384 | pass |
| ss_n40C_1v71, first buffer | 201.7 | 1069 | 24.13 | 2.88 | 0.403 | pass |
| ff_125C_1v71 | 322.1 | 1336 | 24.41 | 8.89 | 0.407 | pass |
| ff_125C_1v71, first buffer | 328.5 | 1352 | 24.40 | 6.67 | 0.414 | pass |
| ss_125C_1v71_rclow | 316.1 | 1218 | 22.61 | 8.82 | 0.416 | pass |
| ff_n40C_1v89_rchigh | 197.5 | 1067 | 26.70 | 5.57 | 0.411 | pass |
| limit | at most 400 | at least 800 | at least 10 | at most 10 | at most 0.3 (stretch) | |

Every binding row holds. The supply sensitivity misses the stretch limit in every case, as at the CI corners. The swing error is closest to its limit where the swing set value is largest (0.60 V at ff_125C_1v71 and 0.61 V at ss_125C_1v71_rclow), and the mended buffer's larger input adds about 2% there.

## Buffer and switch

buffer bench, nominal run without mismatch samples. Runs in /work/runs/corners/exp/final (the mended buffer), /work/runs/corners/exp/G for ff_125C_1v71 (the same netlist) and /work/runs/corners/pre (first buffer).

| Case | duty_min_pct | duty_max_pct | min_pulse_ns | Result |
|---|---|---|---|---|
| ss_n40C_1v71 | 46.24 | 48.81 | 0.576 | pass |
| ss_n40C_1v71, first buffer | no figure | no figure | no figure | fail, ck_main did not toggle in the search runs |
| ff_125C_1v71 | 49.22 | 53.06 | 0.583 | pass |
| ff_125C_1v71, first buffer | 48.24 | 51.21 | 0.606 | pass |
| ss_125C_1v71_rclow | 49.07 | 52.05 | 0.593 | pass |
| ff_n40C_1v89_rchigh | 48.23 | 48.88 | 0.599 | pass |
| limit | at least 45 | at most 55 | at least 0.55 | |

The specification's duty row holds with mismatch. These are nominal runs, and the 12-sample runs were not made at the crossings. At the CI corners the samples moved the duty cycle by up to 1.3% from the nominal run, which the lowest figure here (46.24% at ss_n40C_1v71) would still absorb, but with little margin.

## Divider

Cited from the divider design note (sweep alone, counts of 16, 15, 9 and 8 exactly at each passing step), not rerun. The ring's top frequency is the osc bench's cover_high_mhz in the same case.

| Case | 400 MHz | Highest pass (MHz) | Ring top (MHz) | Result |
|---|---|---|---|---|
| ss_n40C_1v71 | pass | 1200 | 1061 | pass |
| ff_125C_1v71 | pass | 2000 | 1336 | pass |
| ss_125C_1v71_rclow | pass (ss_125C_1v71) | 1300 (ss_125C_1v71) | 1218 | pass, 82 MHz above the ring at a sweep resolution of 100 MHz |
| ff_n40C_1v89_rchigh | pass (ff_n40C_1v89) | 2400 (ff_n40C_1v89) | 1067 | pass |

## TDC

tdc bench with 25 ps coarse steps and no bisection, which gives the tap delay from the code slope to about 0.2 ps but no DNL. Calibration at 50% duty only. Runs in /work/runs/corners/tdc (folders pre_ss_n40C_1v71, pre_ff_125C_1v71 and pre_ffn40).

| Case | Tap from the code slope (ps) | Code at zero | First and last transition (ps) | Codes at the sweep ends | Calibration codes ckp / ckn | ckn - ckp against 625 ps over the tap (taps) | Result |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v71 | 44.77 | 16 | -687.5 and +687.5 | 0 / 32 | 2 / 16 | 14 against 13.96 (+0.04) | pass |
| ff_125C_1v71 | 35.92 | 16 | -562.5 and +562.5 | 0 / 32 | 3 / 21 | 18 against 17.40 (+0.60) | pass |
| ff_n40C_1v89 (CI corner, and ff_n40C_1v89_rchigh) | 27.40 | 16 | -437.5 and +412.5 | 0 / 32 | 3 / 24 | 21 against 22.81 (-1.81) | fail, calibration |
| limits | at most 50 at ss, at least 23 at ff | 16 | | | | within ±1 | |

These runs used the present tap sizes (nfet 2.0 um, pfet 4.5 um). A trial with taps 10% wider, run at the CI corners only, is recorded in the note on tap delay and was not adopted.

No bubbles were seen in any sweep word. At ff_125C_1v71 the timing run's q15 fell 1.6 ns after the stop edge and rose again 4.5 ns after it, in the period whose stop edge lies 34 ps early. It settled before the logic's capture at 10 ns. This is the sampler metastability already listed for the TDC, met here for the first time at a crossing.

The ff_n40C_1v89 calibration error is the open item carried from the first loop. It was measured again here with the code slope at ff (27.40 ps), which had not been run before, and it is -1.81 taps. Both calibration codes are floors, so one difference can be up to one tap off its mean, but a single difference of -1.81 shows a systematic shortfall of at least 0.8 taps (22 ps). It was not mended (see the TDC design note).

## Control path

control_dc bench without the noise runs. Runs in /work/runs/corners/control. The ss_n40C_1v71 and ff_125C_1v71 figures equal those in the control path note.

| Case | Tail at band 0, fine 0 (uA) | Tail at band 15, fine 255 (uA) | Zero-code intercept (% of full scale) | Intercept of a fit over every code (%) | Band and fine sweeps monotonic | Smallest band step (uA) | Least band overlap (%) | ntail pole, lowest and top code (MHz) | VDD - vref (V) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v71 | 51.2 | 342.5 | 1.51 | 1.67 | yes | 17.76 | 24.7 | 30.6, 31.6 | 0.273 | pass |
| ff_125C_1v71 | 139.4 | 757.3 | 3.64 | 6.48 | yes | 16.98 | 25.0 | 46.5, 79.8 | 0.597 | pass |
| ss_125C_1v71_rclow | 137.7 | 713.2 | 1.70 | 14.78 | yes | 7.58 | 23.7 | 48.1, 114.7 | 0.611 | pass |
| ff_n40C_1v89_rchigh | 50.7 | 339.4 | 2.05 | 2.20 | yes | 17.55 | 27.3 | 30.5, 31.4 | 0.288 | pass |
| limit | | | at most 5 | | yes | | | above 20 | | |

With low resistors at ss and 125 °C the constant-gm current rises as at ff_125C_1v71, and the V-to-I loses regulation over the top bands in the same way (see the note on V-to-I headroom). The smallest band step falls to 7.6 uA and the small-signal gain at the top code to 0.09. The intercept from the lower bands stays within the limit, and the ring still covers 316 to 1218 MHz with 22.6% overlap, because 800 MHz needs a low code when the swing set value is 0.61 V.

## Run time

Wall time per simulated nanosecond, one thread per ngspice run, with two of these runs and two to four other ngspice runs on the machine's 8 cores (load average about 5).

| Bench | Simulated time | Wall time | s per simulated ns |
|---|---|---|---|
| osc | 544 to 742 ns over 38 transients | 97 to 131 s | 0.15 to 0.23 |
| buffer | 406.5 ns over 6 transients | 105 to 128 s | 0.26 to 0.31 |
| tdc (25 ps coarse, no bisection, calibration) | 1346 ns | 401 to 485 s | 0.30 to 0.36 |
| control_dc (no noise) | DC and AC only | 66 to 87 s | |

## Not run

- The 12-sample mismatch runs of the duty rows at the crossings.
- The divider at any crossing after its last design change, so its figures are cited.
- The TDC's bisection passes (DNL), its 45% duty calibration, and any TDC run at the crossed passives, which are its CI corners.
- The control path's noise runs.
