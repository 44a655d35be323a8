# Receiver

`upclat_rx_1` is the input stage of the clock-divider macros. It is a CML
buffer with a second, skewed pair on the same loads, so that its output keeps
one sign when the input clock stops and both inputs sit at the same level. A
balanced clock would otherwise let every `upclat_div2_1` behind it run by
itself, and a divider stops only from about 200 mV of static clock difference
at the slow corner.

The main pair (A and AN, W 4 um each) sits on a tail of four mirror units, as
in `upclat_buf_1`. The skewed pair sits on a tail of its own, also four units.
Its A half is W 12 um with its drain on YN, and its AN half is W 4 um with its
drain on Y. Both pairs share two 1.10 kOhm `rppd` loads. A balancing load on
AN, W 5 um of gate whose drain and source both sit on the skewed pair's tail
node, makes up the gate that the skewed pair puts on A and not on AN. It
carries no current, so it leaves the cell's function and its idle state as
they were.

| Device | Size | Role |
|---|---|---|
| R1, R2 | `rppd` W 0.5 um, L 1.87 um, 1.10 kOhm | loads of YN and Y |
| M1, M2 | W 4 um, 2 fingers, L 0.13 um | main pair on A and AN |
| M3 | W 12 um, 6 fingers, L 0.13 um | skewed pair, A half, drain on YN |
| M4 | W 4 um, 2 fingers, L 0.13 um | skewed pair, AN half, drain on Y |
| M5, M6 | 4 mirror units each (W 16 um, L 0.5 um), 200 uA each | tails of the main and the skewed pair |
| M7 to M10 | W 2 um, L 0.13 um | edge dummies, gate and outer diffusion on VSUB |
| M11 | W 5 um, 4 fingers, L 0.13 um | balancing load, gate on AN, drain and source on the skewed pair's tail |
| M12, M13 | W 1.25 um, L 0.13 um | edge dummies of M11, gate and outer diffusion on VSUB |

While the clock runs, the 0.37 V input difference switches both pairs fully,
and the cell is a buffer whose full 400 uA flows through one load. When A
equals AN, the main pair splits evenly and the skewed pair splits by its width
ratio, so about three quarters of its current flows in YN. Y then stays about
100 mV above YN, whether both inputs sit at VDD or at the common mode, because
the split follows from the widths and not from the input level. Two buffers
after the receiver raise this past the 200 mV that stops a divider.

## Figures

These are `signoff sim signoff/upclat.toml rx` on the extracted cell, with VBN
from `upclat_bias_1` at 50 uA and a fan-out of two extracted `upclat_buf_1`.

| Figure | Typical (tt, 1.20 V, 25 C) | Slow (ss, 1.08 V, 125 C, `rppd` and capacitors wcs) | Row |
|---|---|---|---|
| `swing_mv` | 430.5 | 432.7 | 300 to 500 |
| `delay_ps`, the slower edge | 46.8 | 52.8 | at most 50, stretch |
| `max_toggle_ghz` | 3.5 | 3.25 | at least 3 |
| `hold_mv`, the least of both idle cases | 94.9 | 97.0 | at least 50 |
| `idle_edges` | 0 | 0 | at most 0 |
| `idd_ua` at 1 GHz | 394.7 | 369.7 | stretch, no limit |

The rising edge takes 26.1 ps (typical) and 28.0 ps (slow), the falling edge
46.8 and 52.8 ps. The skewed pair lets go of YN only when AN is some 55 mV
above A, so late on a falling input and early on a rising one. The falling edge
misses the 50 ps stretch row at the slow corner by 2.8 ps. The receiver's delay
is a latency that both clock paths of a macro share. The balancing load costs
one step of the toggle rate at each corner and 1.5 ps of the slow falling edge
(see Input balance).

With A equal to AN, the receiver holds 98.0 mV (typical) and 100.4 mV (slow)
with both inputs at VDD, and 94.9 and 97.0 mV at the common mode. After two
extracted buffers the least held difference is 285 mV (typical) and 255 mV
(slow). The characteriser finds every settled output at least 46 mV beyond
its thresholds, with inputs at VDD − 0.37 V and VDD.

## Input balance

Without the balancing load, A drives W 16 um of gate (the main pair's 4 um and
the skewed pair's 12 um) and AN only 8 um, so the characteriser gave A 47 %
more capacitance than AN. M11 adds gate to AN alone. Its drain and source sit
on the skewed pair's tail node (TAILO), so no current flows in it and the
receiver's levels and idle hold stay as they were.

AN lacked 9.4 fF, and 8 um of gate on TAILO, the difference in width, would
have added 12.2 fF. There M11 takes 1.53 fF per um, against 1.26 fF per um on
the main tail node. TAILO falls when AN rises, because the narrow AN half then
carries the skewed tail's current at a larger gate voltage than the wide A half
did, so the channel of M11 moves against its gate. W 6 um without wiring meets
A, and the drawn W 5 um does so with its 1.3 fF of extra AN wiring. The table
gives each pin's capacitance as the characteriser measures it, the larger
charge over swing of a rising and a falling edge, in its `pins` deck on the
extracted cell.

| Cell | A, typical | AN, typical | A, slow | AN, slow | Apart, typical / slow |
|---|---|---|---|---|---|
| without M11 | 29.24 fF | 19.86 fF | 28.49 fF | 19.47 fF | 47.3 / 46.3 % |
| with M11 (drawn) | 29.24 fF | 28.94 fF | 28.48 fF | 28.34 fF | 1.0 / 0.5 % |

The first row equals the committed Liberty. Both rows were made on the netlist
of `signoff extract`, with the characteriser's own functions for the receiver
alone, from the project root:

```sh
signoff extract signoff/upclat.toml upclat_rx_1 upclat_bias_1 --to /tmp/rx_pins
PYTHONPATH=python build/venv/bin/python - /tmp/rx_pins <<'END'
import sys
from pathlib import Path
from upclat import char
netlists = sys.argv[1]
setup, cell = char.read_setup(char.CONFIG), char.CELLS["upclat_rx_1"]
ports = char.netlist_ports(Path(netlists, "upclat_rx_1.spice"), cell.name)
init = char.spice_init(Path(netlists, "spice"))
for corner in setup.corners:
    limits = char.thresholds(corner, setup, cell.name)
    job = char.Job(corner, cell, "pins", char.pins_plan(cell, corner, limits, setup), Path(netlists, corner.name), limits)
    found = char.run_job(job, setup, netlists, ports, init)[0]["capacitance"]
    print(corner.name, {pin: round(found[pin] * 1e15, 3) for pin in ("A", "AN")})
END
```

`make lib` runs the same deck on the same netlist, so the Liberty takes these
values.

The node and the size were chosen on the extracted cell without M11, with the
load added to its netlist (no wiring) and the `rx` deck that signoff writes run
by hand. The main pair's tail node (TAIL) stands nearly still while the input
switches, so a load there takes less charge per um, but its coupling into the
main pair slows the falling edge more. The drawn load has 1.25 um fingers, which
fit above the loads, and gives within 0.1 fF of the 6 um point with 2 um fingers
once its wiring is added.

| Balancing load | AN, typical | AN, slow | Delay, slow | Toggle rate, slow |
|---|---|---|---|---|
| none | 19.86 fF | 19.47 fF | 51.3 ps | 3.5 GHz |
| W 8 um on TAILO | 32.08 fF | 31.35 fF | 53.9 ps | 3.0 GHz |
| W 8 um on TAIL | 29.97 fF | 29.21 fF | 55.4 ps | 3.25 GHz |
| W 6 um on TAILO | 29.02 fF | 28.38 fF | 53.1 ps | 3.25 GHz |
| W 6 um on TAIL | 27.44 fF | 26.77 fF | 54.2 ps | 3.25 GHz |

Every point keeps the swing, hold and idle rows at the slow corner, the only
corner run for the W 6 um points. The cost lies in the input edge. The driving
buffer now moves about 9 fF more on AN, and the drawn cell's toggle rate falls
from 4.0 to 3.5 GHz (typical) and from 3.5 to 3.25 GHz (slow), still at least
the divider's own rate. Its rising edge is 2 ps faster than before.

Magic gives the first finger of M11 the whole TAILO diffusion area a second time
as its source area (8.57 um2 where 0.24 um2 belongs), since its drain and source
are one net. Set right by hand, it moves the slow delay by 0.2 ps and the slow
swing by 0.4 mV (the typical corner was not run), so the figures above keep
Magic's netlist.

## Bench

`benches/rx.sp` drives the receiver from `upclat_buf_1` and loads it with two
more. The driving buffer has a bias mirror of its own, so that turning its
tail off and on does not disturb the receiver's VBN. The deck runs the clock
at rates from 1 GHz upwards in 0.25 GHz steps and stops after the first rate
that fails. `benches/rx.py` then judges each rate over eight input periods
after six periods of settling. A rate passes when every input edge gives one
output edge in its direction, whose lag lies within a quarter period of the
delay at 1 GHz, and when Y and YN each swing 300 mV in every period.

Each idle case starts from a 1 GHz clock that stops high or low at 3.6 ns. At
the stop the driver's ground rail rises to VDD, which turns its tail off, so
both receiver inputs rise to VDD. 20 ns later the rail falls back with both
driver inputs at VDD − 0.18 V, and the receiver inputs fall together to the
driver's balanced level, 183 mV (typical) and 189 mV (slow) below VDD. The
script counts output edges from 2 ns after the stop to the end of the run, and
reads Y − YN 20 ns into each level. `hold_mv` is the least of the four
readings, positive with Y above YN, so a reading of the other sign fails. The
script refuses a case whose clock did not stop in its phase, whose inputs are
more than 10 mV from VDD at the first reading, or whose common mode lies
outside 150 to 230 mV below VDD.

## Sweep

The size and kind of the second pair were chosen by a sweep of schematic
netlists with the kit's models, on the `rx` bench's own deck. The driver, the
fan-out and the bias are the extracted `upclat_buf_1` and `upclat_bias_1`. Two
more extracted buffers follow the first load, so that each run also gives the
held difference after two buffers. Each point runs at both corners, one ngspice
thread a run, three runs at a time. The wire load is taken from the drawn
receiver's extraction: 4 fF from each output to the substrate, 3 fF between Y
and YN, 6 fF on the main tail node and 8 fF on the second pair's.

You reproduce the table with this command, from the project root after
`make build/extracted/upclat_rx_1.spice`. It took 698 s, and a second run
reuses every run whose deck is unchanged.

```sh
python -m upclat.rx_sweep --extracted drawn=build/extracted/upclat_rx_1.spice
```

The script writes every run's figures to `build/rx_sweep/points.csv`. The
table below keeps the plan's circuit and its neighbours, the skewed pairs and
the drawn cell. Levels are the lower of the high levels and the higher of the
low levels of Y and YN at the slow corner, as a drop below VDD. A point meets
when it keeps the four locked rows at both corners, its levels stay within
30 mV of VDD and beyond 300 mV below it, and two buffers bring its hold past
200 mV.

| Point | Swing, typ / slow (mV) | Delay, typ / slow (ps) | Toggle, typ / slow (GHz) | Hold, typ / slow (mV) | After two buffers, typ / slow (mV) | Levels, slow (mV) | Current, typ / slow (uA) | Meets |
|---|---|---|---|---|---|---|---|---|
| buffer alone, 1.33 kOhm | 265 / 270 | 34.0 / 38.1 | none | 0 / 0 | 0 / 0 | −2 and 267 | 197 / 185 | no |
| offset, 2 units, 1.5 kOhm | 384 / 381 | 52.1 / 58.2 | 3.25 / 2.75 | 77 / 78 | 249 / 217 | 47 and 385 | 350 / 326 | no |
| offset, 3 units, 1.33 kOhm (the plan's) | 374 / 362 | 51.4 / 57.2 | 3.25 / 2.75 | 91 / 91 | 278 / 243 | 60 and 371 | 396 / 365 | no |
| offset, 3 units, 1.5 kOhm | 418 / 404 | 56.8 / 62.2 | 3.50 / 3.00 | 101 / 101 | 294 / 259 | 69 and 416 | 396 / 365 | no |
| offset, 4 units, 1.5 kOhm | 445 / 416 | 60.6 / 65.3 | 3.75 / 3.25 | 122 / 120 | 321 / 285 | 88 and 441 | 440 / 400 | no |
| offset, 3 units, W 8 um, 1.33 kOhm | 384 / 379 | 61.7 / 66.8 | 2.75 / 2.50 | 109 / 112 | 307 / 279 | 63 and 383 | 400 / 372 | no |
| offset, 3 units, 1.33 kOhm, VDD − 0.22 V | 386 / 376 | 47.9 / 52.2 | 3.25 / 3.00 | 58 / 60 | 203 / 173 | 47 and 392 | 398 / 369 | no |
| offset, 3 units, 1.33 kOhm, 2 replica units | 375 / 363 | 50.7 / 56.1 | 3.50 / 3.00 | 91 / 90 | 278 / 242 | 59 and 371 | 454 / 420 | no |
| skewed, 2 units, W 12 / 4 um, 1.33 kOhm | 402 / 408 | 47.6 / 53.3 | 3.75 / 3.50 | 58 / 60 | 205 / 176 | −5 and 403 | 298 / 279 | no |
| skewed, 2 units, W 16 / 4 um, 1.33 kOhm | 401 / 408 | 51.5 / 57.2 | 3.50 / 3.25 | 71 / 73 | 236 / 207 | −5 and 402 | 298 / 280 | yes |
| skewed, 2 units, W 8 / 2 um, 1.5 kOhm | 441 / 446 | 49.6 / 55.8 | 4.00 / 3.75 | 78 / 81 | 253 / 222 | 2 and 443 | 296 / 277 | yes |
| skewed, 4 units, W 8 / 4 um, 1.1 kOhm | 435 / 438 | 40.3 / 44.8 | 4.50 / 4.25 | 63 / 64 | 215 / 184 | 0 and 433 | 394 / 369 | no |
| skewed, 4 units, W 12 / 4 um, 1.0 kOhm | 395 / 397 | 42.4 / 48.0 | 4.00 / 3.50 | 87 / 89 | 272 / 241 | 0 and 391 | 396 / 371 | yes |
| skewed, 4 units, W 12 / 4 um, 1.1 kOhm (drawn) | 434 / 436 | 45.5 / 51.2 | 4.25 / 4.00 | 95 / 97 | 286 / 255 | 2 and 431 | 395 / 370 | yes |
| skewed, 4 units, W 12 / 4 um, 1.2 kOhm | 470 / 472 | 48.3 / 54.2 | 4.50 / 4.00 | 102 / 104 | 297 / 266 | 4 and 468 | 395 / 370 | yes |
| skewed, 4 units, W 16 / 4 um, 1.1 kOhm | 432 / 433 | 50.9 / 56.0 | 4.00 / 3.50 | 115 / 118 | 315 / 288 | 3 and 428 | 396 / 371 | yes |
| extracted, as drawn | 431 / 434 | 46.4 / 51.1 | 4.00 / 3.50 | 95 / 97 | 285 / 255 | 2 and 431 | 395 / 370 | yes |

An offset point has its pair W 4 um unless stated, one gate on A and the other
on a reference 0.26 V below VDD unless stated, made by one replica unit of the
tail through an `rppd` from VDD. The sweep also ran the offset pair with 2, 3
and 4 units at 1.2, 1.33 and 1.5 kOhm, with W 16 um and with a 0.30 V
reference, and more skewed pairs at ratios 2 and 3. None of those meets.

## Choice

The offset pair of the plan (UPCLAT architecture, section Macro) holds 91 mV
at the common mode at the slow corner, a little more than the 63 to 77 mV of
the plan's table, but no point of it meets the output levels. A low A sits
only 110 mV below its reference, so the offset pair keeps part of its current
on YN while YN should be high. The lower of the two high levels then lies 35
to 88 mV below VDD at the slow corner in every offset point, where Liberty and
signoff's `logic` check state VDD − 0.03 V for a 1, and where the characteriser
refuses a settled output within 20 mV of the VDD − 0.06 V threshold. A lower
reference holds more and makes the level worse, and a higher one does the
opposite. The offset points also reach at most 3.25 GHz at the slow corner,
and the plan's own point 2.75 GHz.

The skewed pair takes its inputs from A and AN, so the full input difference
switches it and the output levels stay within 5 mV of VDD. Its offset comes
from the width ratio, so it needs no reference and no replica branch. A ratio
of 3 holds about half of the pair's current times the load, and a ratio of 2
a third of it, which after two buffers falls under 200 mV at the slow corner.
A four-unit tail with 1.1 kOhm loads keeps the swing at least 64 mV inside its
limits and the toggle rate at 4.0 GHz in the schematic (3.5 GHz extracted) at
the slow corner, for 400 uA. The 1.2 kOhm point holds a little more but swings
within 30 mV of the 500 mV limit, and W 16 um adds 5 ps of delay.

## Layout

The cell is 23.52 um (49 sites) wide and 237.1 um2 in area. From left to
right it holds the tail row, the AN pin, the main pair, the A pin, the skewed
pair, the Y and YN pins and the two loads. The balancing load sits above the
loads as D B B B B D, with its gates on a Metal1 row above it and its
diffusions joined by a Metal1 row below it. The tail row is one island of eight
units ordered T T S S S S T T, so the main tail (T) and the skewed pair's tail
(S) share one centroid. The main pair is D A B B A D. The skewed pair is
D A A A B B A A A D, with its narrow half in the middle, so that both halves
share one centroid as well. The QA deck does not judge the skewed pair, which
it does not take for a pair because its halves differ in width, nor the
balancing load, whose drain is its source.

Both tails feed their pairs over Metal1 rows above the pairs, the outputs run
under the pairs into the loads, and the AN rows of the two pairs are joined
over the pairs. The balancing load takes AN over Metal2 from the end of that
joint, and TAILO over Metal2 from the end of the skewed tail's bus. Each load's
upper head has its two cuts one above the other, at and below its contact, to
keep the head's Metal1 clear of the balancing load's TAILO row. Every joint
has two vias. With the balancing load, the receiver passes signoff's drc, lvs,
pex, lef, original and abutment, the kit's LVS, the kit's full DRC without
density, and the QA deck alone and in the abutted row. Before the balancing
load it also passed klayout-pex's LVS, and on klayout-pex's extraction (the
variant `-kpex`) the bench gave a swing of 432 and 434 mV, a delay of 45.0 and
49.1 ps, a toggle rate of 4.25 and 3.75 GHz and a hold of 94.9 and 97.0 mV
(typical and slow), with no idle edge. Neither was run again with it.

## What was not run

A DC sweep of the extracted cell before the balancing load, outside the
project's scripts, with AN at VDD − 0.18 V, finds Y equal to YN where A is
53 mV (typical) and 59 mV (slow) below AN. M11 carries no current, so it
should not move that point, but the sweep was not run again. How far mismatch
moves that offset was not simulated, and neither was the receiver's start at
power-up with balanced inputs. The table of the sweep holds the cell without
the balancing load, and the Liberty and the macros were not built again with
it. The rows of the macros, which judge the receiver together with its two
buffers and the dividers, wait for the tiler.
