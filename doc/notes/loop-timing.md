# Run time of the transistor loop

The plan budgeted 20 minutes a corner for a 2.5 us closed-loop run of about 900 transistors. The first cut has about 1,350 devices, 852 of them in the TDC, and it runs far slower than that.

## What was timed

All runs below are the whole loop on transistors at tt_27C_1v80 (schematic, RTL in d_cosim), one ngspice thread each, on the 8-core machine with five to eight other ngspice runs going at the same time.

| Run | Simulated | Wall time | Notes |
|---|---|---|---|
| profile slice with `rusage all` | 5 ns | 350 s | 134 s of subcircuit and parameter expansion, 36 s of parsing, about 186 s of operating point (2,100 iterations), 29 s of transient for 306 time points |
| pilot, logic held in reset | 80 ns | 1,040 s | 5,805 time points |
| ten-cycle loop from a 12-step error | 240 ns | 2,480 s | phase error 10.8 to -8.6 steps, fine code 137 to 144 and back to 133 |

The transient costs about 95 ms a time point (about 15 ms a Newton iteration, almost all of it in device evaluation), at about 60 time points a nanosecond, which is 6 to 11 s of wall time a simulated nanosecond depending on the load on the machine. Expansion of the kit's device subcircuits costs about 0.1 s an instance, so the TDC alone spends 40 s there.

The 250 ns slice at ff that the plan asked for was not run. The tt figures above already put 125 reference cycles at several hours a corner.

## Consequence

The one-run form of the loop bench cannot finish within 30 minutes a corner. The loop bench therefore uses the two-run form that the specification allows: a settling run with behavioural oscillator and divider fitted at the corner, and ten reference cycles on transistors started in lock. The one-run form stays available as `make loop-single` outside CI.
