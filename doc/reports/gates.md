# Two-level gates

`upclat_and2_1`, `upclat_xor2_1` and `upclat_mux2_1` are drawn on the latch's
rows. The lower pair sits where the latch's clock pair does, the first upper
pair where its data pair does, and the second upper pair, W 4 um like the
others, where the latch's W 12 um hold pair does. The loads move left with the
narrower pair, so each gate is 47 sites (22.56 um) wide against the latch's 55.
`layout/macros/gate.lym` is the latch's arrangement with the second pair's gate
rows led to pins, to VDD or VSUB (the AND2's held pair), or across to the first
pair's pins (the XOR2, whose two upper pairs both take A). Y and YN have pins of
their own on the output buses.

Every gate passes signoff's drc, lvs, pex, lef, original and abutment, the
kit's LVS, klayout-pex's LVS, the QA deck and, run once by hand, the kit's full
DRC deck with its maximum rule set (no density).

## Figures by case

The figures come from `signoff sim signoff/upclat.toml and2 xor2 mux2` on the
extracted cells of commit e317eee, typical / slow, and the `.ci/run` of that
commit on a clean clone gave the same bench figures. Each row is one
sensitising case of the bench. The bench's figure is the greatest delay and
the least swing and tail node of its rows. On klayout-pex's netlists (the
same `.ci/run`, variant `-kpex`) the delays are 70.11 / 78.05 ps (AND2),
68.11 / 75.19 ps (XOR2) and 70.69 / 78.18 ps (MUX2), within 3 % of these.

### AND2

| Case | Y | Delay (ps) | Swing (mV) | Tail node (mV) |
|---|---|---|---|---|
| A rising with B at 1 | rising | 49.02 / 56.06 | 349.9 / 345.6 | 321.1 / 203.8 |
| B falling with A at 1 | falling | 68.78 / 76.66 | 340.9 / 332.9 | 319.5 / 203.4 |
| B rising with A at 1 | rising | 71.85 / 80.63 | 341.0 / 333.0 | 338.1 / 220.0 |
| A falling with B at 1 | falling | 45.37 / 49.93 | 350.1 / 345.8 | 310.9 / 195.3 |

### XOR2

| Case | Y | Delay (ps) | Swing (mV) | Tail node (mV) |
|---|---|---|---|---|
| A rising with B at 0 | rising | 44.60 / 49.60 | 339.5 / 329.8 | 318.9 / 201.7 |
| A falling with B at 0 | falling | 45.68 / 51.37 | 339.5 / 329.8 | 300.4 / 186.7 |
| B rising with A at 0 | rising | 70.53 / 78.54 | 339.5 / 329.8 | 338.6 / 219.7 |
| A rising with B at 1 | falling | 44.71 / 50.21 | 339.5 / 329.8 | 318.5 / 201.4 |
| B falling with A at 1 | rising | 69.91 / 78.09 | 339.6 / 329.9 | 318.4 / 202.3 |
| B rising with A at 1 | falling | 69.86 / 78.01 | 339.7 / 329.9 | 338.6 / 219.7 |
| A falling with B at 1 | rising | 46.20 / 51.40 | 339.7 / 329.9 | 302.3 / 187.9 |
| B falling with A at 0 | falling | 68.95 / 77.27 | 339.7 / 329.9 | 318.2 / 202.2 |

### MUX2

| Case | Y | Delay (ps) | Swing (mV) | Tail node (mV) |
|---|---|---|---|---|
| A rising with B at 0 and S at 0 | rising | 49.40 / 56.51 | 350.1 / 345.8 | 321.4 / 204.1 |
| A falling with B at 0 and S at 0 | falling | 45.79 / 50.42 | 350.1 / 345.8 | 308.6 / 193.4 |
| A rising with B at 1 and S at 0 | rising | 45.34 / 49.77 | 350.2 / 345.8 | 321.6 / 204.5 |
| A falling with B at 1 and S at 0 | falling | 50.14 / 57.57 | 350.2 / 345.8 | 308.2 / 193.1 |
| B rising with A at 0 and S at 1 | rising | 49.21 / 56.26 | 350.2 / 345.9 | 320.7 / 203.5 |
| B falling with A at 1 and S at 1 | falling | 49.65 / 56.93 | 350.3 / 345.8 | 311.1 / 195.2 |
| B rising with A at 1 and S at 1 | rising | 45.01 / 49.38 | 350.3 / 345.9 | 321.0 / 203.8 |
| B falling with A at 0 and S at 1 | falling | 45.43 / 50.01 | 350.4 / 346.1 | 311.1 / 195.4 |
| S rising with A at 1 and B at 0 | falling | 72.06 / 80.38 | 339.5 / 329.8 | 338.5 / 219.6 |
| S falling with A at 1 and B at 0 | rising | 71.22 / 79.69 | 339.6 / 329.8 | 318.7 / 202.6 |
| S falling with A at 0 and B at 1 | falling | 70.99 / 79.43 | 339.5 / 329.7 | 318.9 / 202.7 |
| S rising with A at 0 and B at 1 | rising | 72.31 / 80.63 | 339.6 / 329.8 | 338.3 / 219.5 |

The lower input is 23 to 31 ps slower than an upper one in every gate. In the
MUX2 the idle upper pair also matters. Its device whose gate is high joins its
floating common source to Y or YN, and the output that carries it is about
7 ps slower (A rising takes 56.51 ps with B at 0 and 49.77 ps with B at 1 at
the slow corner). A bench of one side state would have missed this.

## Why the lower input is slow

Both levels of a gate take inputs at the same common mode, VDD − 0.18 V. At the
slow corner the MUX2's active upper pair holds its common source at 0.325 V and
the tail node sits at 0.226 V, so the lower pair has 0.10 V across it and
switches as a resistor in triode (`v(xdut.cs2)` and `v(xdut.tail)` of the MUX2
at 1.5 ns, from a scratch deck with the bench's stimulus). Shifting the lower
inputs down would give the lower pair room, but the tail node would fall with
them by as much. The XOR2's tail node is 186.7 mV at the slow corner, 6.7 mV
above its limit, so no useful shift fits. The gates keep their tail node above
the limit by taking the lower inputs at the upper pair's level.

## Attempts at the delay limit

Each attempt edits the gate's extracted netlist (device widths with their
diffusion areas, the tail and the loads) and runs the bench's own deck and
`benches/gates.py` on it. The drawn sizes, run this way, give the bench's
figures to 0.01 ps. The last two were not laid out, because wider fingers do
not fit the latch's rows.

| Attempt | AND2 delay | XOR2 delay | MUX2 delay | Least swing (slow) |
|---|---|---|---|---|
| drawn: W 4 um pairs, 200 uA, 1.94 kOhm | 71.85 / 80.63 ps | 70.53 / 78.54 ps | 72.31 / 80.63 ps | 329.7 mV |
| 1.66 kOhm loads | 66.55 / 74.53 ps | 65.29 / 72.60 ps | 67.01 / 74.59 ps | 287.2 mV, under 300 |
| W 6 um pairs, 300 uA, 1.29 kOhm | 58.58 / 65.84 ps | 56.23 / 62.77 ps | 59.44 / 66.32 ps | 353.8 mV |
| W 8 um pairs, 400 uA, 0.97 kOhm | 53.17 / 59.74 ps | 49.86 / 55.75 ps | 54.34 / 60.63 ps | 382.7 mV |

Twice the tail current still leaves every gate 6 to 11 ps over the 50 ps limit
at the slow corner. The three `delay_ps` rows stay in `signoff/pending` with
these attempts. The swing and tail node rows are met.

## Against the kit's cells

| Cell | Area | Delay at the slow corner |
|---|---|---|
| `upclat_and2_1` | 227.4 um2 | 80.6 ps, into two CML buffers |
| kit `sg13g2_and2_1` | 9.1 um2 | 140 ps into 1 fF, 247 ps into 23 fF (its Liberty, 0.1 ns input transition) |
| `upclat_xor2_1` | 227.4 um2 | 78.5 ps |
| kit `sg13g2_xor2_1` | 14.5 um2 | |
| `upclat_mux2_1` | 227.4 um2 | 80.6 ps |
| kit `sg13g2_mux2_1` | 18.1 um2 | |

Each CML gate draws its tail current whatever it does, 190 uA typical and
174 uA slow (each bench's `itail_ua`).
