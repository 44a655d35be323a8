# Two-level gates

`upclat_and2_1`, `upclat_xor2_1` and `upclat_mux2_1` are drawn on the latch's
rows. The lower pair sits where the latch's clock pair does, the first upper
pair where its data pair does, and the second upper pair, W 4 um like the
others, where the latch's W 12 um hold pair does. The loads move left with the
narrower pair, so each gate is 47 sites (22.56 um) wide against the latch's 55.
`layout/macros/gate.lym` is the latch's arrangement with the second pair's gate
rows led to pins, to VDD or VSUB (the AND2's held pair), or across to the first
pair's pins (the XOR2, whose two upper pairs both take A). Y and YN have pins of
their own on the output buses. The macro places each row past the one before it
and sizes the loads to their resistors, so the same script builds a gate with
wider pairs, more tail units or wider loads from its schematic alone.

Every gate passes signoff's drc, lvs, pex, lef, original and abutment, the
kit's LVS, klayout-pex's LVS, the QA deck and, run once by hand, the kit's full
DRC deck with its maximum rule set (no density). The XOR2 and MUX2 redrawn for
their pin balance (below) were run through all of these again.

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

## Input pin balance

Each half of a differential input must load its driver within 10 % of its
partner, which `tests/test_liberty_pins.py` holds on the committed Liberty at
both corners. Two gates are redrawn for it, with their circuits and sizes
unchanged.

In the XOR2 both upper pairs take A, so one of A and AN must cross the cell.
AN runs on the Metal1 track at y 8.00 um beside the upper VSUB ring, and A now
runs on a track of the same length at y 2.04 um beside the lower one, joined to
its pin on Metal2 at the second pair's outer column. In the MUX2 the second
pair's lower gate row, which runs 0.34 um above the Y bus, now carries A instead
of AN. A moves with Y while S is low, so the coupling no longer counts twice,
and the pair's edge dummies move from Y to YN with the pair's lower-row drains.
The AND2 is unchanged.

| Gate | Pins | Before, typical / slow | Redrawn, typical / slow |
|---|---|---|---|
| `upclat_xor2_1` | A, AN | 11.46 and 15.57 / 11.17 and 15.28 fF | 15.10 and 15.60 / 14.78 and 15.31 fF |
| `upclat_mux2_1` | A, AN | 7.40 and 8.16 / 7.12 and 7.87 fF | 7.68 and 7.42 / 7.41 and 7.15 fF |

These are the study's pin figures on signoff's extraction (below), the greatest
charge over swing of the pin's edges in the bench. For the drawn gates they
agree with the Liberty to 0.07 fF. The Liberty itself is written again when the
library is characterised. The redrawn gates give, in `signoff sim` at each
corner, 78.94 / 70.90 ps (XOR2, slow / typical) and 80.50 / 72.28 ps (MUX2),
with the swing, the tail node and the current within 4 mV and 0.1 uA of the
drawn gates'.

```sh
signoff sim signoff/upclat.toml xor2 --corner slow_1p08V_125C --out /tmp/xor2_slow
```

## Why the lower input is slow

Both levels of a gate take inputs at the same common mode, VDD − 0.18 V. At the
slow corner the active upper pair holds its common source at 0.33 V and the
tail node sits at 0.22 V, so the lower pair has about 0.10 V across it and
works in triode. The study below shows that this is not what makes the lower
input slow. Shifting the lower inputs down by an ideal source, which takes the
pair out of triode, gains at most 3 ps at the slow corner (0.05 V), where the
tail node already falls under its limit, and larger shifts are slower, because
the tail node falls with the shift (25 mV of tail node for each 50 mV of shift)
and the tail current with it.

What costs the time is the idle upper pair. With no current, its common source
rises to a threshold below the high input, 0.59 V at the slow corner against
0.33 V while it conducts (`v(xdut.cs1)` and `v(xdut.cs2)` of the drawn AND2 as a
schematic with the study's wire load, in a scratch deck with the bench's
stimulus). When the lower input turns over, the tail current must first pull the
newly chosen common source down by 0.26 V before that pair's output moves, and
the pair that is turned off keeps drawing current from its output while its
common source charges up through it. In the AND2 at the slow corner the common
source takes 50 ps to fall from 0.59 to 0.35 V after B crosses, and YN moves
only as it falls. An upper input meets none of this, since its pair's common
source stays where it is.

The charge is the common source's capacitance times 0.26 V, and the tail
current delivers it. A wider upper pair lowers the swing of the common source
but adds as much capacitance to it and to the outputs, so more current is the
lever that is left, and with it the input capacitance grows in step.

## Study of candidate circuits

`python -m upclat.gate_study` runs the gates' own benches (`benches/and2.sp`,
`xor2.sp` and `mux2.sp`) with a candidate netlist in place of the gate:
the inputs through the extracted `upclat_buf_1`, a fan-out of two extracted
buffers, and VBN from the extracted `upclat_bias_1` at 50 uA. It keeps each
bench's walk over every input, edge and state and leaves out the toggle
search. `benches/gates.py` judges every case of the waveforms, and a case that
it fails voids the point at both corners. Each input pin takes its current
through a source of 0 V, for the pin's charge over swing. The runs are one
ngspice thread each, two at a time, both corners, each in its own folder under
`build/gate_study/`, and a second run reuses every run whose deck is unchanged.

Candidates are schematic netlists in which every finger shares its diffusion
as drawn and the model's own estimate of the gate's fringe is left out, with a
stated wire load from the drawn gates' extraction: 3.5 fF from Y and from YN to
the substrate and 2.3 fF between them, 4.6 fF on each upper pair's common
source, 3.9 fF on the tail node and 1.2 fF on each input pin. A node that the
drawn gates lack takes the figure of a tail node or of a common source. The
drawn AND2 built this way gives 70.89 / 79.53 ps (typical / slow) against
71.85 / 80.63 ps for the extracted cell, and without any wiring it matches the
extracted cell with its wiring removed to 0.01 ps.

You reproduce every figure of this report with the command below, from the
project root after `make`. It takes about 12 minutes at two runs at a time,
writes every run's figures to `build/gate_study/points.csv` and prints the
front of each topology.

```sh
python -m upclat.gate_study $(for gate in and2 xor2 mux2; do for name in drawn final att1 att3 att2; do
  echo --extracted $gate:$name=build/gate_study/cells/${gate}_$name.spice; done; done)
```

The netlists under `build/gate_study/cells/` are signoff's extraction
(`signoff extract signoff/upclat.toml CELL --to DIR`) of the committed gates
before (`drawn`) and after (`final`) the pin balance, and of the three laid-out
attempts below.

| Topology | Circuit |
|---|---|
| drawn | the drawn two-level gate, with the tail units, every pair's width and the load conductance scaled together from 4 to 24 units |
| widths | upper and lower pairs of unequal width, at 4 units and along the scaled gate |
| follower | the lower inputs shifted down by NMOS source followers (W 4 or 8 um) on one or two mirror units of their own, the lower pair W 4 to 32 um, and two points whose follower output a divider of two `rppd` pulls back towards VDD |
| single | a single-level gate: each branch on a tail of its own, which a third device on the lower input empties into VDD, as in the triple-tail latch of the latch study; the AND2's second branch pulls Y low while B is low |
| kick | the drawn and scaled gates with a MOS capacitor (L 1 um, W 8 or 16 um) from each lower input to the common source that it turns off |
| shift | the drawn gate with the lower inputs shifted down by an ideal source, a bound that no circuit reaches |
| wiring | the scaled gate with none, half or one and a half times the stated wire load, a bound on what layout can win |

A point is eligible when it keeps, for every gate at both corners, the swing
(300 to 500 mV), the tail node (180 mV or more, the lowest of every mirror
unit's drain in the candidate) and the output levels that the Liberty states (a
1 within 30 mV of VDD, a 0 at least 300 mV below it). The front is the set of
eligible points that no other beats in both the worst gate's delay and the
current at the slow corner.

### Results

Figures are typical / slow, and the delay is each bench's greatest over every
input, edge and state, which is the lower input in every point. The input is
the lower input's greatest charge over swing at the slow corner.

| Point | AND2 | XOR2 | MUX2 | Least swing | Tail node, slow | Current, slow | Input |
|---|---|---|---|---|---|---|---|
| drawn, 4 units | 70.9 / 79.5 ps | 69.2 / 77.1 ps | 71.3 / 79.5 ps | 340 / 330 mV | 193 mV | 174 uA | 7.5 fF |
| drawn, 8 units | 52.8 / 58.7 ps | 49.8 / 55.0 ps | 53.8 / 59.5 ps | 341 / 327 mV | 188 mV | 347 uA | 13.8 fF |
| drawn, 12 units | 46.9 / 51.8 ps | 42.8 / 47.2 ps | 48.4 / 53.2 ps | 342 / 323 mV | 184 mV | 520 uA | 20.1 fF |
| drawn, 16 units | 43.5 / 47.9 ps | 38.6 / 42.4 ps | 45.4 / 49.8 ps | 340 / 317 mV | 181 mV | 693 uA | 26.3 fF |
| widths, 20 units, lower pair W 25 um | 42.3 / 46.4 ps | 36.3 / 39.6 ps | 44.9 / 49.0 ps | 345 / 318 mV | 187 mV | 876 uA | 39.0 fF |
| kick, 4 units, W 8 um | 54.3 / 61.0 ps | 51.6 / 57.2 ps | 55.9 / 61.9 ps | 338 / 328 mV | 198 mV | 173 uA | 38.8 fF |
| kick, 8 units, W 8 um | 43.3 / 48.3 ps | 39.2 / 43.2 ps | 45.6 / 50.3 ps | 340 / 326 mV | 190 mV | 346 uA | 45.7 fF |
| kick, 6 units, W 16 um | 40.8 / 45.8 ps | 36.2 / 39.9 ps | 43.9 / 47.8 ps | 338 / 326 mV | 196 mV | 259 uA | 72.9 fF |

The follower does not keep the tail node. A follower drops a whole gate-source
voltage, 0.53 to 0.63 V at the slow corner for W 16 to W 4 um at 50 uA with its
source near 0.55 V (a DC sweep of one device with the kit's models), so the
lower pair's tail node falls to 20 to 65 mV at the typical corner and its tail
unit leaves saturation. At the slow corner every plain follower point loses a
logic level in the bench and is void. A divider towards VDD trims the shift only
by shrinking the swing in the same ratio, and both divider points fail (154 mV
of swing at the slow corner, or a void run).

The single-level gate keeps its tail nodes high (213 to 288 mV at the slow
corner) but not its levels. The third device and the pair's high device share
the tail current by their widths, since their gates stand at the same level, so
the branch that should be empty still pulls its output 17 to 102 mV below VDD,
against the 30 mV that the Liberty allows. Only third devices of W 48 um come
near it, and they load the lower input with 33 to 43 fF. None of its points
keeps the swing and the levels together, and its delays (60 to 115 ps at the
slow corner) are no better than the drawn gate's.

Unequal widths trade one row for another. Upper pairs wider than the lower one
raise the common source but slow every input (91.2 ps for the AND2 with W 8 um
upper pairs at 4 units). Narrower upper or lower pairs lose the swing, the tail
node or the high level (269 mV of swing and a 1 at VDD − 43 mV with W 2 um upper
pairs at 4 units). Along the scaled gate, a lower pair 1.25 times the upper
pairs' width buys back the tail node that current costs, for 1 to 2 ps.

The kick capacitors supply the common sources' charge and are the only circuit
that cuts the lower input's extra delay at a given current, but they raise the
lower input from 7.5 fF to 39 to 78 fF, which the driving stage pays for in its
own delay.

The bounds close the argument. An ideal shift of 0.05 V gains 3 ps at the slow
corner and takes the tail node to 178 mV, and shifts of 0.15 and 0.20 V give
79.8 and 82.5 ps (AND2) with the tail node at 127 and 103 mV. With no wiring at
all the drawn gate still takes 60.1 ps at the slow corner, and 8 units take 49.0
ps (MUX2), so 50 ps needs 8 units and a layout without wires, 12 units and half
of the stated wiring (49.5 ps), or 16 units and all of it (49.8 ps, with 1 mV of
tail-node margin in the XOR2 and 26 fF on the lower input).

## Laid-out attempts

Each attempt is the drawn circuit with its pairs, tail and loads scaled together
(pairs of 2 um fingers, tail units of W 4 um, `rppd` loads of L 3.5 um and a
width that carries the current), laid out by `layout/macros/gate.lym` and run in
`signoff sim` on signoff's extraction at both corners. Each is built in a copy
of the project in which only the gate's schematic sizes change (each pair's
width and finger count, the tail's, and the loads' width), with `make
build/gds/CELL.gds`, and keeps the drawn gates' pin arrangement. Each passes
signoff's drc, lvs, pex, lef and abutment (run as `signoff run
signoff/upclat.toml --only drc,lvs,pex,lef,abutment,original`), the kit's LVS
and the QA deck.

```sh
signoff sim signoff/upclat.toml and2 xor2 mux2 --corner slow_1p08V_125C,typ_1p20V_25C --out /tmp/attempt
```

| Attempt | Width | AND2 delay | XOR2 delay | MUX2 delay | XOR2 tail node, slow | Current, slow | Lower input, slow |
|---|---|---|---|---|---|---|---|
| drawn: 4 units, W 4 um, 1.94 kOhm | 22.56 um | 71.85 / 80.63 ps | 70.53 / 78.54 ps | 72.31 / 80.63 ps | 186.7 mV | 174 uA | 7.5 fF |
| 8 units, W 8 um, 0.97 kOhm | 33.60 um | 59.65 / 66.90 ps | 56.66 / 63.25 ps | 60.90 / 67.86 ps | 180.9 mV | 347 uA | 14.4 fF |
| 12 units, W 12 um, 0.65 kOhm | 44.64 um | 56.55 / 63.43 ps | 52.49 / 58.76 ps | 58.42 / 65.18 ps | 177.3 mV | 520 uA | 21.4 fF |
| 16 units, W 16 um, 0.49 kOhm | 55.20 um | 54.94 / 61.78 ps | 49.99 / 56.19 ps | 57.52 / 64.37 ps | 174.7 mV | 692 uA | 28.4 fF |

Every attempt keeps the swing (333 to 347 mV) and misses 50 ps at the slow
corner by 6 to 18 ps, and the XOR2 at 12 and 16 units also misses its tail node.
The attempts are 8 to 15 ps slower than their schematic points because the
latch's arrangement stretches every bus with the rows: the extracted AND2
carries 9.1, 12.6 and 16.0 fF on Y (5.8 fF drawn), 8.1, 11.5 and 14.8 fF on each
common source (4.6 fF) and 7.5, 11.0 and 14.6 fF on the tail node (3.9 fF). The
output buses of the scaled attempts would also carry 0.35 to 0.69 mA on a
0.26 um Metal1 bus, past the 1 mA/um that the row template's rail uses. Lighter
loads at the drawn current, tried earlier on the extracted netlists, give the
swing away first (287 mV in the XOR2 at the slow corner with 1.66 kOhm loads,
under the 300 mV floor, for 6 ps).

## Choice

No circuit within the plan's candidates meets 50 ps at the slow corner with
the tail node and the swing kept. The circuits that reach it do so by current
and input capacitance: the scaled gate from 16 units at the drawn gate's
wiring, or the kick capacitors, each with three to ten times the drawn gate's
input capacitance. Laid out on the latch's rows, current brings the gates to
56 to 64 ps at four times the current and two and a half times the area. The
gates therefore stay at their drawn sizes, with the pin balance above, and the
three `delay_ps` rows stay in `signoff/pending` with these attempts. A gate
that meets 50 ps would need a layout whose wiring stays at the drawn gate's
while the devices grow fourfold, with output buses wide enough for the
current.

## Against the kit's cells

| Cell | Area | Delay at the slow corner |
|---|---|---|
| `upclat_and2_1` | 227.4 um2 | 80.6 ps, into two CML buffers |
| kit `sg13g2_and2_1` | 9.1 um2 | 140 ps into 1 fF, 247 ps into 23 fF (its Liberty, 0.1 ns input transition) |
| `upclat_xor2_1` | 227.4 um2 | 78.9 ps |
| kit `sg13g2_xor2_1` | 14.5 um2 | |
| `upclat_mux2_1` | 227.4 um2 | 80.5 ps |
| kit `sg13g2_mux2_1` | 18.1 um2 | |

Each CML gate draws its tail current whatever it does, 190 uA typical and
174 uA slow (each bench's `itail_ua`).
