# Clock-divider macros

`upclat_clkdiv2`, `upclat_clkdiv4` and `upclat_clkdiv8` divide a CML clock by
2, 4 and 8 and retime the result to the input clock. Each is one row of leaves,
abutted by `macro/tiler.py` from the slice list `macro/slices.yaml`:

    upclat_endcap_tie | bias | input | divider slice x N | retiming | upclat_endcap

The retiming slice holds two clock buffers, the flip-flop and an output
buffer. The input clock passes the two clock buffers on its way from the
retiming clock line to the flip-flop, and the output buffer drives OUT and
OUTN from the flip-flop's Q and QN. The macros' layouts pass the kit's DRC and
match their schematics, and their benches meet every locked row. Their stated
rates and bench figures are given in the README, section Macros, and the
density rules that the macros miss in `make shuttle` stand in
`signoff/pending`.

## Row

The table gives each instance's x in the row's frame, from the tiler's
placement reports (`build/macro/upclat_clkdivN.md`). The row sits 0.50 um above
the macro's own origin, so that the supply bands lie inside the boundary.

| Instance | Cell | Width (um) | x in `upclat_clkdiv2` | x in `upclat_clkdiv4` | x in `upclat_clkdiv8` |
|---|---|---|---|---|---|
| `tie.tie` | `upclat_endcap_tie` | 1.92 | 0.00 | 0.00 | 0.00 |
| `bias.bias` | `upclat_bias_1` | 31.68 | 1.92 | 1.92 | 1.92 |
| `input.receiver` | `upclat_rx_1` | 23.52 | 33.60 | 33.60 | 33.60 |
| `input.first` | `upclat_buf_1` | 13.44 | 57.12 | 57.12 | 57.12 |
| `input.second` | `upclat_buf_1` | 13.44 | 70.56 | 70.56 | 70.56 |
| `divider1.divider` | `upclat_div2_1` | 52.80 | 84.00 | 84.00 | 84.00 |
| `divider1.buffer` | `upclat_buf_1` | 13.44 | 136.80 | 136.80 | 136.80 |
| `divider2.divider` | `upclat_div2_1` | 52.80 | | 150.24 | 150.24 |
| `divider2.buffer` | `upclat_buf_1` | 13.44 | | 203.04 | 203.04 |
| `divider3.divider` | `upclat_div2_1` | 52.80 | | | 216.48 |
| `divider3.buffer` | `upclat_buf_1` | 13.44 | | | 269.28 |
| `retiming.buffer` | `upclat_buf_1` | 13.44 | 150.24 | 216.48 | 282.72 |
| `retiming.second` | `upclat_buf_1` | 13.44 | 163.68 | 229.92 | 296.16 |
| `retiming.flop` | `upclat_dff_1` | 52.80 | 177.12 | 243.36 | 309.60 |
| `retiming.output` | `upclat_buf_1` | 13.44 | 229.92 | 296.16 | 362.40 |
| `cap.cap` | `upclat_endcap` | 1.92 | 243.36 | 309.60 | 375.84 |
| Macro | | | 245.28 by 11.08 | 311.52 by 11.08 | 377.76 by 11.08 |

The slices are 31.68 um (bias), 50.40 um (input), 66.24 um (divider) and
93.12 um (retiming) wide. A Metal4 strap pair stands at each of the N + 4 slice
boundaries: a VSS strap centred 0.96 um to the left of the boundary and a VDD
strap 0.96 um to its right, each 1.40 um wide over the macro's full height and
joined to its own supply band by three columns of two Via3. The straps are the
macro's VDD and VSS pins.

## Wiring

Each connection between neighbouring pins is a jumper on Metal3. It runs on a
free horizontal track (y = k · 0.42 um, tracks 2 to 11 below the bias track and
13 to 22 above it) and lands on each Metal2 pin with two Via2 on neighbouring
tracks, under a pad 0.29 um wide, or 0.20 um wide where a neighbouring pin's
pad would come too close (the receiver's Y, beside its YN). The receiver's YN,
each divider's QN and the flip-flop's QN lie wholly below the bias track,
while the AN pin of the buffer that they drive has room for its two Via2 only
above it, so these jumpers cross the bias track on a Metal4 segment with two
Via3 at each end. No other net uses Metal4.

The tracks that each net of `upclat_clkdiv8` uses, from its placement report:

| Net | From | To | Tracks (y in um) | Metal4 crossing (x in um) |
|---|---|---|---|---|
| `rx_p`, `rx_n` | receiver Y, YN | first buffer A, AN | 3.36 to 3.78; 2.94 to 5.88 | `rx_n` at 53.52 |
| `line_p` | first buffer Y | second buffer A, first retiming buffer A | 2.52 to 4.20 | |
| `line_n` | first buffer YN | second buffer AN, first retiming buffer AN | 5.46 to 7.56 | |
| `ck1_p`, `ck1_n` | second buffer Y, YN | first divider CK, CKN | 5.46 to 7.14; 3.36 to 3.78 | |
| `qI_p`, `qI_n` | divider I Q, QN | its buffer A, AN | 2.94 to 3.78; 3.36 to 5.88 | `qI_n` at 112.08, 178.32, 244.56 |
| `ckI_p`, `ckI_n` | buffer of slice I - 1 Y, YN | divider I CK, CKN | 5.46 to 7.14; 3.36 to 3.78 | |
| `ck4_p`, `ck4_n` | last buffer Y, YN | flip-flop DN, D | 5.88 to 7.56; 2.94 to 3.78 | |
| `retime1_p`, `retime1_n` | first retiming buffer Y, YN | second retiming buffer A, AN | 3.36 to 3.78; 5.46 to 6.72 | |
| `retime_p`, `retime_n` | second retiming buffer Y, YN | flip-flop CK, CKN | 5.46 to 7.14; 3.36 to 3.78 | |
| `flop_p`, `flop_n` | flip-flop Q, QN | output buffer A, AN | 2.94 to 3.78; 3.36 to 5.88 | `flop_n` at 337.68 |

`line_p` and `line_n` are the retiming clock line. The last buffer's Y drives
the flip-flop's DN and its YN drives D: with Y on D, the clock line above the
bias track would have to cross the data jumper to reach the first retiming
buffer's AN. The flip-flop's Q drives the output buffer's A and its QN drives
AN, and the buffer's Y and YN are the macro's OUT and OUTN pins. OUT is
therefore the inverse of the last divider's Q, retimed.

## Output buffer

At the stated rate of `upclat_clkdiv2` OUT toggles every input period. When
the flip-flop drove OUT directly, its outputs settled with a time constant of
about 150 ps against its own 2.3 kOhm loads, its wiring and the bench's two
load buffers, and OUT swung 294.95 mV (typical) and 296.83 mV (slow), under
the 300 mV floor. The output buffer now drives OUT, and the flip-flop drives
one buffer input and its jumper.

The bench's own 1 GHz and stated-rate decks from start state 0 of
`upclat_clkdiv2` were run again by hand on the macro extracted in the sign-off
run below, with the flip-flop's outputs written out as well. The swings over
the bench's judged window are these (typical / slow):

| Net | 1 GHz | Stated rate (3.15 / 2.70 GHz) |
|---|---|---|
| OUT | 382.3 / 388.6 mV | 333.6 / 332.8 mV |
| OUTN | 374.5 / 383.3 mV | 329.2 / 330.0 mV |
| `flop_p` (Q) | 437.0 / 434.5 mV | 318.4 / 318.9 mV |
| `flop_n` (QN) | 421.6 / 419.7 mV | 294.4 / 296.3 mV |

QN swings about 23 mV less than Q at the stated rate, because its jumper
crosses the bias track on Metal4. The extracted netlist carries 20.9 fF of
wiring capacitance on `flop_n` against 13.1 fF on `flop_p`. An earlier run by
hand, with the buffer joined to the flip-flop's pins without wiring and biased
from the load buffers' mirror, gave 351.95 and 352.67 mV. The laid-out macro
gave 329.16 and 330.04 mV, 29 mV above the floor at the typical corner, and
the sign-off run of commit 23e08a1, with the receiver's balancing load, gives
329.11 and 330.66 mV (`doc/cells/macro_figures.csv`).

## Rail-current budget

Every leaf draws its tail currents from VDD to VSS, and the bias mirror sinks
the 50 uA of IREF. The currents are the greatest of the typical
(`typ_1p20V_25C`) and slow (`slow_1p08V_125C`) corners of
`signoff sim signoff/upclat.toml buf latch div2 rx --out build/macro/sim`,
which `make macro-budget` runs, on the extracted leaves of the working tree
with the output buffer (held to four cores with `taskset -c 0-3`). The leaves
are unchanged, and so are their currents. The flip-flop has no current
row of its own and counts as two latches.

| Leaf | Figure | Typical | Slow | Current used |
|---|---|---|---|---|
| `upclat_buf_1` | `buf.itail_ua` | 196.4 uA | 183.8 uA | 0.196 mA |
| `upclat_div2_1` | `div2.idd_ua` at 3 GHz | 372.7 uA | 333.9 uA | 0.373 mA |
| `upclat_dff_1` | twice `latch.itail_ua` | 385.6 uA | 356.8 uA | 0.386 mA |
| `upclat_rx_1` | `rx.idd_ua` at 1 GHz | 395.2 uA | 370.2 uA | 0.395 mA |
| `upclat_bias_1` | IREF | 50 uA | 50 uA | 0.050 mA |

`macro/rails.py` reads each macro's GDS, finds the Via3 feeds of every strap
on its own band, and cuts each band into stretches between feeds. A stretch
carries the whole current of every leaf that overlaps it, and a strap the
whole current of every leaf on the stretches to either side of it, each leaf
counted once, so both figures are upper bounds. The Metal1 rail and the Metal3
band of a stretch are joined at every cell side, and the rail's share is taken
at Metal1's least and Metal3's greatest sheet resistance in the kit's process
specification (85 and 103 mOhm per square), which gives it 0.421 of the
stretch. The limits are the maximum current densities of the kit's process
specification (11 years at 105 C) and the plan's 2.0 mA for a stretch.

| Limit | Figure | Worst in `upclat_clkdiv2` | `upclat_clkdiv4` | `upclat_clkdiv8` |
|---|---|---|---|---|
| Stretch of rail and band between two feeds | 2.0 mA | 1.171 mA | 1.171 mA | 1.171 mA |
| Metal1 rail, 0.60 um at 1 mA/um, held to the plan's 0.58 mA | 0.58 mA | 0.493 mA | 0.493 mA | 0.493 mA |
| Metal3 band, 1.00 um at 2 mA/um | 2.0 mA | 1.171 mA | 1.171 mA | 1.171 mA |
| Metal4 strap, 1.40 um at 2 mA/um | 2.8 mA | 1.740 mA | 1.740 mA | 1.740 mA |
| Feed, six Via3 at 0.4 mA | 2.4 mA | 1.740 mA | 1.740 mA | 1.740 mA |
| One leaf through one Via1 of its supply via stack | 0.4 mA | 0.395 mA, `upclat_rx_1` | 0.395 mA | 0.395 mA |
| Whole macro | | 2.382 mA | 2.951 mA | 3.520 mA |

The most loaded stretch in each macro is now the VSS band over the retiming
slice, with the last divider slice's buffer (which overlaps it by the strap's
0.96 um), the slice's three buffers and the flip-flop. It carries 1.171 mA,
just above the 1.161 mA of the VDD band over the input slice. The most loaded
strap is the VSS strap at the boundary between the last divider slice and the
retiming slice (x = 149.28, 215.52 and 281.76 um). The receiver's 0.395 mA is
within 1.3 % of one Via1's 0.4 mA. The supply via stacks carry two Via1 each
and the bound counts one, as in the routed block.

The stretches of each macro come from the same `make macro-budget`, whose
second step
(`python macro/rails.py build/gds/upclat_clkdiv2.gds build/gds/upclat_clkdiv4.gds build/gds/upclat_clkdiv8.gds --values build/macro/sim/spec/values.csv --output build/macro/rails.md`)
ended in `PASS every stretch, strap, feed and leaf within its limit`:

| Macro | Rail | Stretch (um) | Leaves that draw current | Current (mA) | Metal1 share (mA) |
|---|---|---|---|---|---|
| all three | VDD | 0.00 to 2.88 | bias | 0.050 | 0.021 |
| all three | VDD | 2.88 to 34.56 | bias, receiver | 0.445 | 0.187 |
| all three | VDD | 34.56 to 84.96 | receiver, two buffers, divider | 1.161 | 0.489 |
| `upclat_clkdiv2` | VDD | 84.96 to 151.20 | divider, two buffers | 0.765 | 0.322 |
| `upclat_clkdiv2` | VDD | 151.20 to 244.32 | three buffers, flip-flop | 0.975 | 0.410 |
| `upclat_clkdiv4` | VDD | 84.96 to 151.20 | two dividers, buffer | 0.942 | 0.396 |
| `upclat_clkdiv4` | VDD | 151.20 to 217.44 | divider, two buffers | 0.765 | 0.322 |
| `upclat_clkdiv4` | VDD | 217.44 to 310.56 | three buffers, flip-flop | 0.975 | 0.410 |
| `upclat_clkdiv8` | VDD | 84.96 to 151.20, 151.20 to 217.44 | two dividers, buffer | 0.942 | 0.396 |
| `upclat_clkdiv8` | VDD | 217.44 to 283.68 | divider, two buffers | 0.765 | 0.322 |
| `upclat_clkdiv8` | VDD | 283.68 to 376.80 | three buffers, flip-flop | 0.975 | 0.410 |
| all three | VSS | 0.96 to 32.64 | bias | 0.050 | 0.021 |
| all three | VSS | 32.64 to 83.04 | bias, receiver, two buffers | 0.838 | 0.353 |
| all three | VSS | each divider slice, 66.24 um | buffer, divider, buffer | 0.765 | 0.322 |
| all three | VSS | retiming slice, 93.12 um | four buffers, flip-flop | 1.171 | 0.493 |
| all three | VSS | last 2.88 um | output buffer | 0.196 | 0.083 |

| Macro | Strap currents, VDD from left to right (mA) | VSS from left to right (mA) |
|---|---|---|
| `upclat_clkdiv2` | 0.445, 1.211, 1.553, 1.544, 0.975 | 0.050, 0.838, 1.407, 1.740, 1.171 |
| `upclat_clkdiv4` | 0.445, 1.211, 1.730, 1.335, 1.544, 0.975 | 0.050, 0.838, 1.407, 1.335, 1.740, 1.171 |
| `upclat_clkdiv8` | 0.445, 1.211, 1.730, 1.511, 1.335, 1.544, 0.975 | 0.050, 0.838, 1.407, 1.335, 1.335, 1.740, 1.171 |

The budget holds the straps as ideal feeds. It does not judge the macro's
supply drop or the level above, which must bring 3.520 mA into
`upclat_clkdiv8` over its seven strap pairs.

## Checks

`signoff run signoff/upclat_macro.toml -j 2` on the working tree with the
output buffer ended in `SIGNOFF FAIL` after 295 s. Lock, drc, lvs, pex, lef,
original and faults pass, and liberty, arcs, abutment, routed and goals do not
apply to blocks with no Liberty. Spec and logic failed only on their rows in
`signoff/pending` (`clkdiv2_swing` and `upclat_clkdiv2/bench`), under which
nothing failed any more. Those rows are now removed, and `signoff run
signoff/upclat_macro.toml -j 2 --only spec,logic`, run afterwards on the same
tree with an output folder of its own, passed both with the same figures.
Rebuilt holds the committed CDL and LEF of the three macros equal to the built
ones, and stopped with an error on `doc/cells/upclat_clkdiv*.md`, the macros'
datasheets, which the configuration names and which are not written yet. Its
comparison of `macro/rates.csv` therefore did not run. The committed file was
compared with `build/macro/rates.csv` from `make macro-benches` by hand and
is equal, since the rate rule does not read the flip-flop's output load.

Its lvs matches 119, 156 and 193 devices and the seven ports of the three
macros against the CDL of their schematics. The planted fault `jumper_cut`,
the tiler without the jumpers from the first divider slice to the second in
`upclat_clkdiv4`, fails that lvs with the second divider's clock nets open.
The planted fault `retime_clock_inverted`, the first retiming buffer's inputs
swapped in schematic and layout alike, fails `clkdiv4_divides`.

The kit's full DRC deck, without the density rules, was run by hand on each
macro's GDS from `make macros`, each run with a temporary folder of its own
and the first two side by side. No rule reported a violation. The times are
the deck's own totals.

| Macro | Command | Result |
|---|---|---|
| `upclat_clkdiv2` | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/upclat_clkdiv2.gds --topcell=upclat_clkdiv2 --run_dir=/tmp/h10_drc2 --no_density --mp=2` | no violation, 54 s |
| `upclat_clkdiv4` | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/upclat_clkdiv4.gds --topcell=upclat_clkdiv4 --run_dir=/tmp/h10_drc4 --no_density --mp=2` | no violation, 55 s |
| `upclat_clkdiv8` | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/upclat_clkdiv8.gds --topcell=upclat_clkdiv8 --run_dir=/tmp/h10_drc8 --no_density --mp=2` | no violation, 57 s |

`make shuttle` on the same layouts ended in `OPEN` after 36 s: the fill, the
kit's DRC on the filled copies and the antenna deck pass on all three macros,
and the density rules fail, as its row in `signoff/pending` gives.

The QA deck was run by hand, as for a row (`-rd row=1`), on a copy of each
macro's GDS whose top cell was moved down by 0.50 um, since the deck reads the
ring bands at the template's heights from the origin. It passed on all three:
the rings and their nets, and every Metal1 to Metal2 and Metal2 to Metal3
landing (686, 878 and 1070) with two vias. On the macros as built, with the
row 0.50 um up, the deck reads the bands at the wrong heights and reports 60
markers on `upclat_clkdiv2`, so `make qa` does not run on the macros.

Not run here: the kit's LVS and klayout-pex on the macros.
