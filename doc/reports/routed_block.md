# Routed block

`upclat_block` is a small clock path that OpenROAD places and routes from the
row cells. It holds every row cell, so signoff's `routed` check can show that
the cells, as now drawn, work as a placed and routed block: the block's GDS
must pass the kit's DRC and match its netlist. The block is described in
structural Verilog in `block/upclat_block.v`, and `block/route.tcl` builds it.

## Circuit

The block is a selectable clock divider. The input clock enters through a
`upclat_rx_1`, which holds its output high while CLK and CLKN stand at one
level, so that the dividers behind it do not run by themselves. A
`upclat_and2_1` passes the received clock while EN is high. A `upclat_div2_1` divides the enabled clock by two,
and a second one, clocked through a buffer as in a divider chain, divides it
by four. A `upclat_mux2_1` selects the divide-by-2 output while SEL is low and
the divide-by-4 output while SEL is high. A `upclat_dff_1`, clocked by its own
buffer from the received clock, retimes the selected output on the rising edge of CLK, and a
`upclat_xor2_1` compares the retimed output with the selected one for LOCK. A
`upclat_latch_1` that is transparent while the enabled clock is low takes the
divide-by-2 output half an input period later, which is its quadrature phase.
Every output has its own buffer. One `upclat_bias_1` sets the bias track VBN of
every row from the IREF pin, and one `upclat_tail_1` mirrors the current at IIN
to the current output IOUT.

| Instance | Cell | Inputs | Output |
|---|---|---|---|
| `clock_receiver` | `upclat_rx_1` | CLK | the received clock |
| `enable_gate` | `upclat_and2_1` | the received clock on A, EN on B | the enabled clock |
| `half_divider` | `upclat_div2_1` | the enabled clock | the divide-by-2 output |
| `chain_buffer` | `upclat_buf_1` | the divide-by-2 output | the second divider's clock |
| `quarter_divider` | `upclat_div2_1` | the chain buffer | the divide-by-4 output |
| `rate_select` | `upclat_mux2_1` | divide-by-2 on A, divide-by-4 on B, SEL on S | the selected output |
| `retime_clock_buffer` | `upclat_buf_1` | the received clock | the retimer's clock |
| `retimer` | `upclat_dff_1` | the selected output, on the rising edge of CLK | the retimed output |
| `lock_detect` | `upclat_xor2_1` | the retimed output on A, the selected output on B | high while the two differ |
| `quadrature_latch` | `upclat_latch_1` | the divide-by-2 output, transparent while the enabled clock is low | the quadrature phase |
| `output_buffer` | `upclat_buf_1` | the retimed output | Q, QN |
| `lock_buffer` | `upclat_buf_1` | the lock detect | LOCK, LOCKN |
| `quadrature_buffer` | `upclat_buf_1` | the quadrature latch | DIVQ, DIVQN |
| `bias` | `upclat_bias_1` | IREF | VBN |
| `tail` | `upclat_tail_1` | IIN | IOUT |

Every signal is a differential pair, and each instance takes both halves, so
the table names the true half only. EN and SEL drive the lower pair of their
gate, which is the slower input, since they are static. The placer adds the end caps (`upclat_endcap_tie` on the left of each
row, `upclat_endcap` on the right) and fills every gap with `upclat_spacer_1`,
so the block holds 141 instances in all (the DEF of the build of commit
4fc8418), of which 15 are logic cells.

| Port | Direction | Use |
|---|---|---|
| CLK, CLKN | input | differential clock |
| EN, ENN | input | clock enable, high to divide |
| SEL, SELN | input | rate select, low for the input clock divided by 2, high for divided by 4 |
| Q, QN | output | the selected output, retimed on the rising edge of CLK |
| LOCK, LOCKN | output | high while the retimed output differs from the selected output |
| DIVQ, DIVQN | output | the input clock divided by 2, half an input period after the divider |
| IREF | input | 50 uA reference into the bias mirror |
| IIN | input | reference current of the tail current cell |
| IOUT | output | the tail current cell's output current |
| VDD, VSS | inout | supplies, on the Metal4 straps |

The retimer samples the selected output at the rising edge of CLK after the
one that changed it, so each edge of Q comes one input period after the edge
of CLK that caused it. The path from CLK through the enable gate, both dividers and the
multiplexer must therefore settle within one input period, less the retimer's
setup time and plus the delay of its clock buffer. LOCK is high from each edge
of the selected output to the same edge of Q. With the divide-by-2 output it
is high for most of each input period, and with the divide-by-4 output for
under half the time. A LOCK whose high time shrinks as the input rate rises
shows the selected output's edges coming close to the retimer's sampling
edge. The selected output drives the lock detect's lower pair, the slower
input, so each LOCK pulse is shorter than the lag of Q by the difference of
the gate's two input delays.

Change EN only while CLK is low. The enable gate passes CLK while EN is high,
so an EN edge while CLK is high sends a short pulse to the divider. With EN low
the enabled clock stays low, both dividers hold their state, and the
quadrature latch stays transparent. Change SEL while CLK is low too, early
enough for the multiplexer to settle before the next rising edge of CLK, at
which Q takes the new rate.

Note that the LVS of signoff's `routed` check takes names without regard to
case. A net must not share a port's name in another case, because the two
are then one net in the block's netlist. With the lock detect's output named
`lock`, the check joined it to the port LOCK and failed, so the net is now
`mismatch`, and `tests/test_block.py` holds every name of the block to this.

## Building the block

Build the cells' GDS first (`make views`), then run the block.

```sh
make block           # openroad -exit -no_splash block/route.tcl, timed
make block-budget    # the rail-current budget in build/block/rails.md
```

`make block` writes `build/block/upclat_block.odb`, `.def`, `.gds` and the
router's violation report `.drc`. Each step prints its name and its time, and
the build stops with `block: FAILED:` and exit 1 at the first step that
reports an error. A failed build leaves none of these files, because the
script removes the last build's results before it starts.

| Step | What it does |
|---|---|
| Read the LEF | the kit's technology LEF, `lef/CmlSite.lef` and the twelve cell LEFs from `lef/`; a missing file stops the build |
| Read the Verilog | refuses a cell that no LEF defines, with the file and line, before `link_design` |
| Floorplan | 6 rows of 160 `CmlSite` sites, core 76.80 by 60.48 um in a die of 86.40 by 80.64 um; tracks at x = 0.24 + k · 0.48 (Metal2, Metal4) and y = k · 0.42 (Metal1, Metal3) |
| End caps | `place_endcaps -left_edge upclat_endcap_tie -right_edge upclat_endcap` |
| Supplies | `global_connect` of VDD and VNW to VDD, VSS and VSUB to VSS |
| Power grid | Metal3 followpins, 1.00 um wide, on the supply bands; Metal4 straps, 2.00 um wide at a pitch of 20.16 um, the first VSS strap at x = 9.60 and each VDD strap 10.08 um to the right of a VSS strap; Via3 arrays of 2 by 4 cuts at the crossings; nothing on Metal2 |
| Placement | pins on Metal4 at the top edge, global and detailed placement, `check_placement` |
| Spacers | `filler_placement upclat_spacer_1`, then every spacer's and end cap's VBN pin joins the net VBN |
| Routing | global and detailed routing on Metal2 to Metal5; VBN is an ordinary signal net |
| Output | `write_db`, `write_def`, then `block/stream_gds.py` streams the GDS with the cells' own GDS from `build/gds/` in place of their LEF views; the top cell is `upclat_block` |

The router must finish with no violation. The script counts them both in the
router's report and with the router's own count, and fails the build on any
one, or when no report came out.

Note that the detailed router takes abutted pins for separate targets. With
every VBN pin on the net, it left pins unvisited and failed its connectivity
check, although each row's bias track is one unbroken Metal3 strip.
The global router also gave no guide to the end caps' VBN pins. The script
therefore routes VBN from one pin in each row, the leftmost logic cell's, and
joins the other VBN pins to the net again after routing. These pins abut the
routed pin along the track, so no wire is missing. An open bias track would
fail signoff's LVS of the block.

These environment variables override the script's settings, mainly for the
tests in `tests/test_block.py`.

| Variable | Default |
|---|---|
| `UPCLAT_BLOCK_VERILOG` | `block/upclat_block.v` |
| `UPCLAT_BLOCK_LEF` | `lef` |
| `UPCLAT_BLOCK_GDS` | `build/gds` |
| `UPCLAT_BLOCK_OUTPUT` | `build/block` |
| `UPCLAT_BLOCK_TOP_LAYER` | `Metal5` |
| `UPCLAT_BLOCK_ROUTE_ITERATIONS` | 64 |
| `UPCLAT_BLOCK_THREADS` | the number of cores, at most 4 |

The tests show that the build fails on a missing cell LEF, a missing
technology LEF (a `PDK_ROOT` named `nokit`), a cell in the Verilog with no
LEF (`tests/cases/block/unknown_cell.v`) and a router that leaves violations
(top layer Metal3 and no repair iteration, which left 41 in a run of
`block/route.tcl` with those settings on two threads). Each must end with a
non-zero exit, its message and no output files.

## Logic test

`tests/test_block.py` simulates the block's Verilog with Icarus Verilog on the
cells' models in `verilog/`, with the delays of their `specify` blocks, in the
bench `tests/cases/block/block_bench.v`. The bias mirror has no model, so the
bench holds an empty one. The bench runs CLK at 4 ns a period and walks
through the divide-by-2 and divide-by-4 rates, EN low and high again, and
back to divide-by-2, changing EN and SEL half a nanosecond after a falling
edge of CLK. Before each rising edge it compares Q, LOCK and DIVQ, and before
each falling edge DIVQ, with a reference that counts the enabled clock's
edges. Each comparison also requires the complement pin to be the inverse.
The bench passes when all 176 comparisons hold, and it prints each miss with
its time.

The test fails when a model is missing, when a model does not compile, and
when the bench prints no verdict, more than one verdict or another number of
comparisons. Five miswirings of the block, each of which the test applies to
a copy, must fail the bench: the multiplexer's inputs swapped, the quadrature
latch on the other clock phase, EN inverted, the lock detect fed from the
divider in place of the retimer, and one buffer with both inputs on the same
half of a pair.

With the gates' models generated from this release's typical Liberty, the
block passes all 176 comparisons and each miswiring fails the bench.

## Run time

| Run | Time |
|---|---|
| `UPCLAT_BLOCK_THREADS=2 make block` in the working tree on commit 0ac7def with the three gates' first views, on a machine shared with other jobs | 79 s, of which the detailed router took 78 s |
| `signoff run signoff/upclat.toml --only routed -j 2` on that block | 27 s |
| `make block` in the `.ci/run` of commit e317eee on a clean clone, eight cores | 58 s |
| signoff's `routed` check in the same run | 42 s |

`block/route.tcl` uses at most four threads, because the placer once took
12 s on eight threads against none on two or four. The runs above used two.

## Sign-off

signoff's `routed` check reads the block from the `[routed]` table of
`signoff/upclat.toml`.

```toml
[routed]
odb = "build/block/upclat_block.odb"
gds = "build/block/upclat_block.gds"
```

In the runs named above, and in the `.ci/run` of commit e317eee, it passed
14 of 14 items. With the receiver in the block, the signoff run on a clean
clone of commit 4fc8418 passed 15 of 15.

| Item | Result |
|---|---|
| `uses/` each of the row cells (thirteen since the receiver) | pass, as now drawn |
| `lvs` | pass, 194 devices match |
| `drc/KLayout` | pass, no violation |

The check does not judge the block's timing, antennas or density. As a test
of the check itself, when the block held latches alone, a copy of the GDS
without the cut of the router's Via3 cell failed its `lvs` with CLK, CLKN,
DIV, DIVN and IIN among the open pins. The first build of this block, with
the lock detect's output named `lock`, failed its `lvs` as the Circuit
section describes.

## Rail-current budget

Each cell draws its tail currents from VDD to VSS. The tail current cell sinks
its output current and its reference into VSS, and the bias mirror sinks
IREF. The currents below are the greatest of the typical
(`typ_1p20V_25C`) and slow (`slow_1p08V_125C`) corners in the run of
`make block-budget` (`signoff sim signoff/upclat.toml buf rx latch and2 xor2 mux2 tail div2`)
on the extracted cells, on a clean clone of commit 4fc8418, where the
receiver joined the block. The flip-flop has no current row of its own, and its two latches are
counted as two latch currents. Each gate's figure is its tail current averaged
over the bench's walk through every case.

| Cell | Figure | Typical | Slow | Current used |
|---|---|---|---|---|
| `upclat_buf_1` | `buf.itail_ua` | 196.4 uA | 183.8 uA | 0.196 mA |
| `upclat_latch_1` | `latch.itail_ua` | 192.8 uA | 178.4 uA | 0.193 mA |
| `upclat_dff_1` | twice `latch.itail_ua` | 385.6 uA | 356.8 uA | 0.386 mA |
| `upclat_div2_1` | `div2.idd_ua` at 3 GHz | 372.7 uA | 333.9 uA | 0.373 mA |
| `upclat_rx_1` | `rx.idd_ua` at 1 GHz | 395.2 uA | 370.2 uA | 0.395 mA |
| `upclat_and2_1` | `and2.itail_ua` | 189.9 uA | 173.6 uA | 0.190 mA |
| `upclat_xor2_1` | `xor2.itail_ua` | 189.8 uA | 173.4 uA | 0.190 mA |
| `upclat_mux2_1` | `mux2.itail_ua` | 189.9 uA | 173.4 uA | 0.190 mA |
| `upclat_tail_1` | `tail.iout_ua` plus 50 uA into IIN | 210.0 uA | 206.6 uA | 0.260 mA |
| `upclat_bias_1` | IREF | 50 uA | 50 uA | 0.050 mA |

`block/rails.py` reads the block's DEF, cuts each Metal3 band at the Via3
arrays of its Metal4 straps and adds up the current of every cell that
overlaps each stretch, from the rows on both sides of a shared rail. It
counts each cell's current on both of its rails, so every figure is an upper
bound. It fails when a stretch, a feed, a strap or a cell is over its limit.

| Row (bottom edge) | Cells that draw current | Current |
|---|---|---|
| y = 10.08 um | `chain_buffer`, `enable_gate`, `lock_detect` | 0.576 mA |
| y = 20.16 um | `quarter_divider`, `retime_clock_buffer` | 0.569 mA |
| y = 30.24 um | `half_divider`, `output_buffer` | 0.569 mA |
| y = 40.32 um | `lock_buffer`, `retimer` | 0.582 mA |
| y = 50.40 um | `bias`, `clock_receiver`, `tail` | 0.705 mA |
| y = 60.48 um | `quadrature_buffer`, `quadrature_latch`, `rate_select` | 0.579 mA |
| Block | | 3.580 mA |

The longest stretch of a rail between two Metal4 straps is 20.16 um, the
strap pitch. The most loaded one is the VDD rail shared by the third and
fourth rows (y = 40.32 um) from x = 19.68 to 39.84 um, at 1.151 mA. The
longest stretch fed from one strap only is 14.88 um, at the left end of each
VDD rail, with at most 0.592 mA (the rail at y = 60.48 um).

| Limit | Process figure | Block's greatest |
|---|---|---|
| Rail and band between two feeds | 2.0 mA | 1.151 mA |
| Metal1 rail alone, 0.60 um at 1 mA/um | 0.58 mA | 0.36 mA (see below) |
| Metal3 band, 1.00 um at 2 mA/um | 2.0 mA | 1.151 mA |
| Via3 array at a feed, 8 cuts at 0.4 mA | 3.2 mA | 1.909 mA, both stretches beside it |
| Metal4 strap, 2.00 um at 2 mA/um | 4.0 mA | 3.580 mA, the whole block |
| Via1, one cell's supply via stack | 0.4 mA | 0.395 mA, `upclat_rx_1` |

Every cell joins its Metal1 rail to the Metal3 band through its via stacks at
both sides, so the two share a stretch's current in proportion to their
conductance. With the kit's sheet resistances (Metal1 0.135 ohm, Metal3
0.103 ohm per square) the 0.60 um rail takes 0.31 of it, which is 0.36 mA of
the 1.151 mA stretch. This split is a hand calculation and is not part of
`block/rails.py`.

The flip-flop draws both latches' current through the via stacks of one cell,
0.386 mA against the 0.4 mA of one Via1, and so do the divider (0.373 mA)
and the receiver (0.395 mA).
Each stack counts its whole current through one side, which is again an upper
bound, since the cell's two stacks share it. The supply via stacks now carry
two Via1 cuts each, and `block/rails.py` still allows one cut's 0.4 mA, so
this limit is held twice as tight as the cuts need.

## Static timing

`block/sta.tcl` reads both corners' Liberty into OpenSTA with the block's
netlist and clocks CLK at 3 GHz (333.33 ps), with 50 ps input transitions, EN
held high and 8 fF on every output. The wires carry no parasitics, only the
pins' loads. It prints the quadrature latch's D to Q as OpenSTA computes it in
place, and the setup slack at the retimer's D. A divider's own loop, from its
QN back to its D, lies inside `upclat_div2_1`, whose Liberty has CK to Q
only, so the script also times `block/divider_loop.v`, a `upclat_dff_1` with
QN fed back to D, which is the same loop in a cell that OpenSTA can see.

```sh
sta -no_init -no_splash -exit block/sta.tcl
```

The table gives the run on the Liberty timed at VDD − 0.15 V (commit f1c3b4c)
and on the Liberty timed at the mid-swing, VDD − 0.20 V (`make lib` of the
working tree that became the datasheet commit), beside the extracted benches'
figures from `signoff sim` of the same tree.

| Figure | Corner | VDD − 0.15 V | VDD − 0.20 V | Extracted bench |
|---|---|---|---|---|
| Latch D to Q, rising / falling | typical | 256.8 / 49.6 ps | 134.1 / 118.8 ps | 103.3 ps (`latch.dq_ps`) |
| Latch D to Q, rising / falling | slow | 284.8 / 56.5 ps | 146.1 / 135.5 ps | 114.0 ps |
| Divider loop setup slack at 3 GHz | typical | 101.6 ps | 127.5 ps | divides 3 GHz (`div2.max_toggle_ghz` 3.5) |
| Divider loop setup slack at 3 GHz | slow | 71.9 ps | 112.0 ps | divides 3 GHz (`div2.max_toggle_ghz` 3.0) |
| Retimer setup slack at 3 GHz | typical | −156.3 ps | −178.1 ps | |
| Retimer setup slack at 3 GHz | slow | −303.4 ps | −301.9 ps | |

At the mid-swing threshold a rising and a falling output are timed at the same
point of their swing, so the latch's two edges now lie within 11 % of each
other in place, where they differed by a factor of five. OpenSTA still reads
the latch's D to Q 20 to 30 % above the bench, because the transition that
reaches D is tabled on the output scale and read on the input scale, 765 ps
for the divider's rising Q. That is the `tool:` row on slew semantics in
`signoff/pending`. The retimer's path runs through the divider and the MUX2,
whose tabled transitions grow the same way (6.1 ns at the MUX2's output at
the typical corner and 6.0 ns at the slow one), so OpenSTA finds no slack there
at 3 GHz. The macro's benches, not OpenSTA, decide the macros' rates.
