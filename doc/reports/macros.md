# Clock-divider macros

`upclat_clkdiv2`, `upclat_clkdiv4` and `upclat_clkdiv8` divide a CML clock by
2, 4 and 8 and retime the result to the input clock. Each is one row of leaves,
abutted by `macro/tiler.py` from the slice list `macro/slices.yaml`:

    upclat_endcap_tie | bias | input | divider slice x N | retiming | upclat_endcap

The retiming slice holds two buffers, so the input clock passes two buffers
on its way from the retiming clock line to the flip-flop. The macros' layouts
pass the kit's DRC and match their schematics. Their stated rates and bench
figures are given in the UPCLAT guide, section Macros, and the rows that they
still miss stand in `signoff/pending`.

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
| `cap.cap` | `upclat_endcap` | 1.92 | 229.92 | 296.16 | 362.40 |
| Macro | | | 231.84 by 11.08 | 298.08 by 11.08 | 364.32 by 11.08 |

The slices are 31.68 um (bias), 50.40 um (input), 66.24 um (divider) and
79.68 um (retiming) wide. A Metal4 strap pair stands at each of the N + 4 slice
boundaries: a VSS strap centred 0.96 um to the left of the boundary and a VDD
strap 0.96 um to its right, each 1.40 um wide over the macro's full height and
joined to its own supply band by three columns of two Via3. The straps are the
macro's VDD and VSS pins.

## Wiring

Each connection between neighbouring pins is a jumper on Metal3. It runs on a
free horizontal track (y = k · 0.42 um, tracks 2 to 11 below the bias track and
13 to 22 above it) and lands on each Metal2 pin with two Via2 on neighbouring
tracks, under a pad 0.29 um wide, or 0.20 um wide where a neighbouring pin's
pad would come too close (the receiver's Y, beside its YN). The receiver's YN
and each divider's QN lie wholly below the bias track, while the AN pin of the
buffer that they drive has room for its two Via2 only above it, so these
jumpers cross the bias track on a Metal4 segment with two Via3 at each end. No
other net uses Metal4.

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

`line_p` and `line_n` are the retiming clock line. The last buffer's Y drives
the flip-flop's DN and its YN drives D: with Y on D, the clock line above the
bias track would have to cross the data jumper to reach the first retiming
buffer's AN. OUT is therefore the inverse of the last divider's Q, retimed.

## Rail-current budget

Every leaf draws its tail currents from VDD to VSS, and the bias mirror sinks
the 50 uA of IREF. The currents are the greatest of the typical
(`typ_1p20V_25C`) and slow (`slow_1p08V_125C`) corners of
`signoff sim signoff/upclat.toml buf latch div2 rx --out build/macro/sim`,
which `make macro-budget` runs, on the extracted leaves of the working tree
with two retiming buffers (held to four cores with `taskset -c 0-3`). The
leaves are unchanged, and so are their currents. The flip-flop has no current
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
| Stretch of rail and band between two feeds | 2.0 mA | 1.161 mA | 1.161 mA | 1.161 mA |
| Metal1 rail, 0.60 um at 1 mA/um, held to the plan's 0.58 mA | 0.58 mA | 0.489 mA | 0.489 mA | 0.489 mA |
| Metal3 band, 1.00 um at 2 mA/um | 2.0 mA | 1.161 mA | 1.161 mA | 1.161 mA |
| Metal4 strap, 1.40 um at 2 mA/um | 2.8 mA | 1.553 mA | 1.730 mA | 1.730 mA |
| Feed, six Via3 at 0.4 mA | 2.4 mA | 1.553 mA | 1.730 mA | 1.730 mA |
| One leaf through one Via1 of its supply via stack | 0.4 mA | 0.395 mA, `upclat_rx_1` | 0.395 mA | 0.395 mA |
| Whole macro | | 2.185 mA | 2.755 mA | 3.324 mA |

The most loaded stretch in each macro is the VDD band over the input slice,
from x = 34.56 to 84.96 um, with the receiver, both input buffers and the first
divider, which overlaps it by the strap's 0.96 um. The most loaded strap is the
VDD strap at x = 84.96 um between the input slice and the first divider slice.
The receiver's 0.395 mA is within 1.3 % of one Via1's 0.4 mA. The supply via
stacks carry two Via1 each and the bound counts one, as in the routed block.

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
| `upclat_clkdiv2` | VDD | 151.20 to 230.88 | two buffers, flip-flop | 0.778 | 0.328 |
| `upclat_clkdiv4` | VDD | 84.96 to 151.20 | two dividers, buffer | 0.942 | 0.396 |
| `upclat_clkdiv4` | VDD | 151.20 to 217.44 | divider, two buffers | 0.765 | 0.322 |
| `upclat_clkdiv4` | VDD | 217.44 to 297.12 | two buffers, flip-flop | 0.778 | 0.328 |
| `upclat_clkdiv8` | VDD | 84.96 to 151.20, 151.20 to 217.44 | two dividers, buffer | 0.942 | 0.396 |
| `upclat_clkdiv8` | VDD | 217.44 to 283.68 | divider, two buffers | 0.765 | 0.322 |
| `upclat_clkdiv8` | VDD | 283.68 to 363.36 | two buffers, flip-flop | 0.778 | 0.328 |
| all three | VSS | 0.96 to 32.64 | bias | 0.050 | 0.021 |
| all three | VSS | 32.64 to 83.04 | bias, receiver, two buffers | 0.838 | 0.353 |
| all three | VSS | each divider slice, 66.24 um | buffer, divider, buffer | 0.765 | 0.322 |
| all three | VSS | retiming slice, 79.68 um | three buffers, flip-flop | 0.975 | 0.410 |
| all three | VSS | last 2.88 um | flip-flop | 0.386 | 0.162 |

| Macro | Strap currents, VDD from left to right (mA) | VSS from left to right (mA) |
|---|---|---|
| `upclat_clkdiv2` | 0.445, 1.211, 1.553, 1.347, 0.778 | 0.050, 0.838, 1.407, 1.544, 0.975 |
| `upclat_clkdiv4` | 0.445, 1.211, 1.730, 1.335, 1.347, 0.778 | 0.050, 0.838, 1.407, 1.335, 1.544, 0.975 |
| `upclat_clkdiv8` | 0.445, 1.211, 1.730, 1.511, 1.335, 1.347, 0.778 | 0.050, 0.838, 1.407, 1.335, 1.335, 1.544, 0.975 |

The budget holds the straps as ideal feeds. It does not judge the macro's
supply drop or the level above, which must bring 3.324 mA into
`upclat_clkdiv8` over its seven strap pairs.

## Checks

`signoff run signoff/upclat_macro.toml -j 2` on the working tree with two
retiming buffers ended in `SIGNOFF FAIL`. Lock, drc, lvs, pex, lef, original
and faults pass, and liberty, arcs, abutment, routed and goals do not apply
to blocks with no Liberty. Spec fails only on `clkdiv2_swing`, which is open
in `signoff/pending`, and on the rows of the idle and rate misses that this
change closed, which that run still found in `signoff/pending` and which are
now removed. Logic is open on `upclat_clkdiv2` for the same swing. Rebuilt
holds the committed CDL and LEF of the three macros equal to the built ones,
and stopped with an error on `doc/cells/upclat_clkdiv*.md`, the macros'
datasheets, which that run's configuration names and which are not written
yet. Its comparison of `macro/rates.csv` therefore did not run. The committed
file was compared with `build/macro/rates.csv` by hand and is equal.

Its lvs matches 112, 149 and 186 devices and the seven ports of the three
macros against the CDL of their schematics. The planted fault `jumper_cut`,
the tiler without the jumpers from the first divider slice to the second in
`upclat_clkdiv4`, fails that lvs with the second divider's clock nets open.
The planted fault `retime_clock_inverted`, the first retiming buffer's inputs
swapped in schematic and layout alike, fails `clkdiv4_divides`.

The kit's full DRC deck, without the density rules, was run by hand on each
macro's GDS from `make macros`, each run with a temporary folder of its own.
No rule reported a violation.

| Macro | Command | Result |
|---|---|---|
| `upclat_clkdiv2` | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/upclat_clkdiv2.gds --topcell=upclat_clkdiv2 --run_dir=/tmp/h9_drc2 --no_density --mp=2` | no violation, 60 s |
| `upclat_clkdiv4` | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/upclat_clkdiv4.gds --topcell=upclat_clkdiv4 --run_dir=/tmp/h9_drc4 --no_density --mp=2` | no violation, 60 s |
| `upclat_clkdiv8` | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/upclat_clkdiv8.gds --topcell=upclat_clkdiv8 --run_dir=/tmp/h9_drc8 --no_density --mp=2` | no violation, 65 s |

`make shuttle` on the same layouts ended in `OPEN`: the fill, the kit's DRC
on the filled copies and the antenna deck pass on all three macros, and the
density rules fail, as its row in `signoff/pending` gives.

The QA deck was run by hand, as for a row (`-rd row=1`), on a copy of each
macro's GDS whose top cell was moved down by 0.50 um, since the deck reads the
ring bands at the template's heights from the origin. It passed on all three:
the rings and their nets, and every Metal1 to Metal2 and Metal2 to Metal3
landing (646, 838 and 1030) with two vias. On the macros as built, with the
row 0.50 um up, the deck reads the bands at the wrong heights and reports 59
markers on `upclat_clkdiv2`, so `make qa` does not run on the macros.

Not run here: the kit's LVS and klayout-pex on the macros.
