# UPCLAT

UPCLAT is a current-mode logic (CML) cell library for the IHP SG13G2 process.
Every gate is a differential CML stage with two `rppd` loads from VDD, a
switching pair of 1.2 V `sg13_lv_nmos` devices and an NMOS tail whose gate is
the bias track VBN. The bias mirror of a row sets the track voltage, so every
tail in the row mirrors one reference current. The library is the base for a
clock-divider and retiming macro, which will be tiled from its cells.

All cells sit on one row template with the site `CmlSite` (0.48 um wide,
10.08 um high). The rails, the Metal3 supply bands, the double guard ring and
the bias track are full-width bands, so cells that abut join them. The xschem
schematic is the source of every cell. A netlist generator places one kit PCell
per device finger, KLayout Ruby macros arrange and wire the fingers on the
template, and `signoff` judges the result.

## Cells

Thirteen cells are built now.

| Cell | Function | Width | Ports |
|---|---|---|---|
| `upclat_buf_1` | CML buffer | 13.44 um (28 sites) | A AN Y YN VBN VDD VSS VNW VSUB |
| `upclat_latch_1` | CML D-latch, transparent while CK is high | 26.40 um (55 sites) | D DN CK CKN Q QN VBN VDD VSS VNW VSUB |
| `upclat_and2_1` | CML AND2, Y = A & B, NAND2 on YN | 22.56 um (47 sites) | A AN B BN Y YN VBN VDD VSS VNW VSUB |
| `upclat_xor2_1` | CML XOR2, Y = A ^ B | 22.56 um (47 sites) | A AN B BN Y YN VBN VDD VSS VNW VSUB |
| `upclat_mux2_1` | CML MUX2, Y = S ? B : A | 22.56 um (47 sites) | A AN B BN S SN Y YN VBN VDD VSS VNW VSUB |
| `upclat_dff_1` | master-slave D flip-flop, rising edge of CK | 52.80 um (110 sites) | D DN CK CKN Q QN VBN VDD VSS VNW VSUB |
| `upclat_div2_1` | divide-by-2: the flip-flop with QN fed back to D, no reset | 52.80 um (110 sites) | CK CKN Q QN VBN VDD VSS VNW VSUB |
| `upclat_rx_1` | CML receiver with a defined idle state, the macros' input stage | 23.52 um (49 sites) | A AN Y YN VBN VDD VSS VNW VSUB |
| `upclat_tail_1` | 1:4 common-centroid NMOS mirror for a block with its own reference | 8.16 um (17 sites) | IIN OUT VBN VDD VSS VNW VSUB |
| `upclat_bias_1` | bias mirror: IREF to the bias track, with 1.2 pF of MOS decoupling | 31.68 um (66 sites) | IREF VBN VDD VSS VNW VSUB |
| `upclat_spacer_1` | one-site spacer that continues the rails, bands, rings and bias track | 0.48 um (1 site) | VBN VDD VSS VNW VSUB |
| `upclat_endcap_tie` | left end of a row: closes both rings and ties VSUB to VSS and VNW to VDD | 1.92 um (4 sites) | VBN VDD VSS VNW VSUB |
| `upclat_endcap` | right end of a row: closes both rings | 1.92 um (4 sites) | VBN VDD VSS VNW VSUB |

The rest of the planned library is not built yet: the CML-to-CMOS output
stage. It is listed in `signoff/pending` until it is built. Each leaf has a
one-page datasheet in `doc/cells/`. The clock-divider macros are tiled from
the leaves (see Macros).

The routed block `block/upclat_block.v` uses every row cell. It is a
selectable clock divider. A `upclat_and2_1` enables the input clock, two
`upclat_div2_1` in a chain divide it by 2 and 4, a `upclat_mux2_1` selects
either rate, a `upclat_dff_1` retimes the selected output on the input clock,
and a `upclat_xor2_1` compares the retimed and selected outputs for LOCK. A
latch takes the divide-by-2 output half an input period later (its quadrature
phase), buffers drive every output, and one bias mirror and one tail current
cell complete it. `make block` places and routes it in OpenROAD on 6 rows of
160 sites, and signoff's `routed` check runs the kit's DRC and an LVS on its
GDS. Its logic, logic test and rail-current budget are in
`doc/reports/routed_block.md`.

The latch departs from the sizes first planned for it. Its hold pair is
W 12 um per device and its loads are 2.2 kOhm, because the planned W 8 um pair
with 1.94 kOhm loads had a loop gain of 1.79 at the slow corner, below the 2
that the latch must keep. The bias mirror joins IREF to VBN through a 2 kOhm
`rppd`, which with the decoupling capacitor filters the kickback of the row's
tail gates. No DC current flows in it, so VBN equals the diode's gate voltage.

The three gates are two-level CML gates drawn on the latch's arrangement. A
lower pair on the tail steers the current into one of two upper pairs, whose
drains share the two 1.94 kOhm loads of the buffer. Every pair is W 4 um per
device with a dummy finger at each end, and the tail is the usual 4 units
(200 uA).

| Gate | Lower pair | First upper pair | Second upper pair |
|---|---|---|---|
| `upclat_and2_1` | B | A | held: one device on at VDD into Y, one off at VSUB on YN |
| `upclat_xor2_1` | B | A, into YN | A, into Y |
| `upclat_mux2_1` | S | B | A |

The lower pair is the slow input. Its edge reaches the output 25 to 30 ps
after an upper input's would, because the upper pair that it turns on has its
common source about 0.26 V above where it conducts (the idle pair's source
floats up to a threshold below its high input), and the tail current must pull
it down before that pair's output moves. The lower pair works in triode, with
only about 0.10 V across it at the slow corner, but that is not what costs the
time, since shifting its inputs down gains at most 3 ps and takes the tail node
under its limit. Put the signal that changes least, or arrives first, on the
lower input: the enable on B of the AND2, the select on S of the MUX2. In the
AND2 the B-low current still passes through an upper pair, whose one device
is held on at VDD and whose other is held off. Y and YN then carry the same
drain capacitance, and the tail node sees the same stack whatever B is.

The differential inputs of each gate load their drivers alike, within 4 %. In
the XOR2, whose two upper pairs both take A, AN crosses the cell on a Metal1
track beside the upper ring, and A runs on a track of the same length beside
the lower ring. In the MUX2 the second upper pair's lower gate row, which runs
next to the Y bus, carries A, whose edges move Y the same way.

The least tail node is 190.4 mV in the XOR2 at the slow corner and 194 to
195 mV in the AND2 and MUX2. None of the gates meets the 50 ps delay limit. The
slowest case of each is a lower-input edge, 78.9 to 80.6 ps at the slow corner.
The gate study (`python -m upclat.gate_study`) ran source followers on the
lower inputs, a single-level gate with triple-tail branches, unequal pair
widths and kick capacitors at both corners. None meets 50 ps with the tail
node, the swing and the output levels kept, except by four times the current
and input capacitance at the drawn gates' wiring. Three laid-out attempts at
two, three and four times the current reach 56 to 68 ps, so the gates keep
their drawn sizes. `signoff/pending` gives the attempts with what each
measured, and `doc/reports/gates.md` the study and every case of each bench.

The flip-flop and the divider are two latches side by side in one cell, the
master at the left (transparent while CK is low) and the slave mirrored at the
right (transparent while CK is high), each with its own 200 uA tail. Their
latches are not the latch cell's sizes. Each hold pair is W 8 um per device
and each load 2.3 kOhm (`rppd` of 4.2 um), because the divider's speed at the
slow corner is set by the capacitance on Q, QN and the master's outputs, and
the W 12 um hold pair of `upclat_latch_1` puts most of it there. With the
latch's sizes the extracted divider stopped dividing above 2.5 GHz at the
slow corner. With W 8 um and 2.3 kOhm it divides up to 3.0 GHz, and the
slave's loop gain is 2.12 at the slow corner. A longer load would give more
loop gain, but its upper head then comes within 0.18 um of the master's output
wire at y 8.00 um (M1.b). The figures are those of `signoff sim` on the
extracted cells; `signoff/pending` lists each size tried with what it measured.

The receiver `upclat_rx_1` is the macros' input stage. It is a buffer whose
main pair (A and AN, W 4 um each, 200 uA) shares its 1.10 kOhm loads with a
skewed pair on a tail of its own (200 uA), whose A half is W 12 um with its
drain on YN and whose AN half is W 4 um with its drain on Y. While the clock
runs, the input difference switches both pairs fully. When the clock stops and
A equals AN, the main pair splits evenly and the skewed pair by its width
ratio, so Y stays about 95 mV above YN, with both inputs at VDD or at the
common mode, and two buffers after it bring that past the 200 mV that stops a
divider. The plan's first choice, an offset pair with its second gate on a
reference at VDD − 0.26 V, held as much in a schematic sweep, but its high
output sat 35 to 88 mV below VDD at the slow corner, outside the levels that
`logic` and the characteriser require of a 1. `doc/reports/receiver.md` gives
the sweep (`python -m upclat.rx_sweep`), the idle bench and the figures. A
balancing load on AN, W 5 um of gate whose drain and source both sit on the
skewed pair's tail, carries no current and makes up the gate that the skewed
pair puts on A alone. A and AN then load their driver within 1 % of each other
(29.2 and 28.9 fF typical, 28.5 and 28.3 fF slow, on the characteriser's pins
deck), for one step less of the receiver's toggle rate at each corner.

## Figures

These come from the `.ci/run` of commit 13423d9 on a clean clone (extracted
cells, VBN from `upclat_bias_1` at 50 uA, fan-out of two buffers) and from the
kit's LEF and Liberty. The full tables of the central cells, from an earlier
run, are in `doc/reports/central_cells.md`.

| Cell | Area | Delay, typical / slow | Supply current, typical / slow |
|---|---|---|---|
| `upclat_buf_1` | 135.5 um2 | 35.7 / 39.6 ps (A to Y) | 196 / 184 uA (236 uW at 1.20 V) |
| `upclat_latch_1` | 266.1 um2 | 136 / 152 ps (CK to Q) | 193 / 178 uA |
| `upclat_dff_1` | 532.2 um2 | 122 / 136 ps (CK to Q) | two latches |
| `upclat_div2_1` | 532.2 um2 | divides up to 3.5 / 3.0 GHz | 373 / 334 uA (455 / 374 uW at 1 GHz) |
| `upclat_rx_1` | 237.1 um2 | 46.8 / 52.8 ps (A to Y, falling Y) | 395 / 370 uA at 1 GHz |
| `upclat_and2_1` | 227.4 um2 | 71.9 / 80.6 ps (B to Y) | 200 uA tail |
| `upclat_xor2_1` | 227.4 um2 | 70.9 / 78.9 ps (B to Y) | 200 uA tail |
| `upclat_mux2_1` | 227.4 um2 | 72.3 / 80.5 ps (S to Y) | 200 uA tail |
| kit `sg13g2_buf_1` | 7.3 um2 | | |
| kit `sg13g2_and2_1` | 9.1 um2 | 140 to 247 ps slow (A to X, 1 to 23 fF) | |
| kit `sg13g2_xor2_1` | 14.5 um2 | | |
| kit `sg13g2_mux2_1` | 18.1 um2 | | |
| kit `sg13g2_dfrbp_1` | 52.6 um2 | divides up to 3.0 / 1.5 GHz | 58.7 / 47.1 uW at 1 GHz |

The flip-flop and the divider give the same figures as in the `.ci/run` of
commit b577eeb, and `doc/reports/sequential_cells.md` compares the
divider with the kit's flip-flop. A CML cell is many times the kit's cell in
area and draws its tail current whatever the rate, in return for a small
differential swing. At the slow corner the divider divides 3.0 GHz, twice the
1.5 GHz at which the kit's flip-flop stops, for eight times its power at
1 GHz. The latch and the flip-flop miss their clock-to-Q limits (55 and
60 ps), and the divider its 300 mV swing at 3 GHz at the slow corner.
`signoff/pending` gives the attempts, and `doc/reports/latch_study.md` the
study of faster latches.

The gates' figures are each bench's worst case over every input, edge and
state.
The kit's AND2 delay is read from its slow Liberty at an input transition of
0.1 ns. A CML gate is 12 to 25 times the kit's gate in area. At the slow
corner the kit's AND2 takes 140 ps into 1 fF, and the CML AND2 80.6 ps into
two buffers.

The ports have the same meaning in every cell.

| Port | Direction | Use |
|---|---|---|
| A, AN, B, BN, D, DN | input | differential data input, true and inverted halves |
| S, SN | input | differential select of the MUX2 (B when S is high) |
| CK, CKN | input | differential clock of the latch |
| Y, YN, Q, QN | output | differential output, true and inverted halves |
| IIN, OUT | input, output | reference and output of the tail current cell |
| IREF | input | 50 uA reference current into the bias mirror, which the figures need. In a macro, a lower current takes the swing under its floor at the slow corner, and further down stops division at the stated rate. |
| VBN | input (output of the bias mirror, inout in the tail cell, spacer and end caps) | bias track, drives every tail gate |
| VDD | inout | supply, 1.20 V typical |
| VSS | inout | ground |
| VNW | inout | outer guard ring (NWell band) |
| VSUB | inout | inner guard ring (ptap band) and every NMOS body |

Neither ring is tied to a rail inside a logic cell. Each row ties VSUB to VSS
and VNW to VDD once, in its left end cap `upclat_endcap_tie`, whose schematic
draws the ties as the kit's `ntap1` and `ptap1`. In a lone cell the two VNW bands are separate wells, and in a spacer the
two VSUB strips have no tap between them, so the kit's LVS is run with VNW and
VSUB as implicit nets, and `signoff/upclat.toml` declares VDD, VSS, VNW and
VSUB as joined by the level above. The kit's LVS deck drops a circuit that
holds no transistor, so it cannot compare the spacer or the end caps. Those
runs stay in as listed misses (`KIT_LVS_MISSES` in the Makefile), each with its
row in `signoff/pending`, and the build fails as soon as one of them matches.

## Row template

The template is defined in `layout/template.yaml`, which both the Ruby macros
and the LEF writer read. Heights are measured from the cell origin.

| Item | Value |
|---|---|
| Site | `CmlSite`, 0.48 by 10.08 um, symmetry X Y |
| Horizontal tracks (Metal1, Metal3) | y = k · 0.42 um |
| Vertical tracks (Metal2, Metal4) | x = 0.24 + k · 0.48 um |
| VSS and VDD rails | Metal1, 0.60 um wide, centred on y = 0 and y = 10.08 |
| Supply bands | Metal3, 1.00 um wide, over the rails |
| Outer ring (VNW) | NWell y 0 to 1.17 and 8.91 to 10.08, ntap strips |
| Inner ring (VSUB) | ptap strips, pSD y 1.38 to 1.80 and 8.28 to 8.70 |
| Device zone | device Activ within y 2.10 to 7.98 |
| Bias track (VBN) | Metal3, 0.20 um wide, centred on y = 5.04 |
| Signal pins | Metal2, 0.20 um wide, on a vertical track, at least 1.26 um long, within the device zone |
| Side margin | 0.24 um at each side |

The ring Activ ends 0.24 um short of each side and the first and last site carry
no ring contact, so a lone cell meets NW.e and pSD.c1. The wells, implants and
Metal1 strips run the full width, so they are unbroken in a row.

## Macros

Three clock-divider macros are tiled from the leaves, each in one row:

    upclat_endcap_tie | bias | input | divider slice x N | retiming | upclat_endcap

| Macro | Divider slices | Divides by | Size |
|---|---|---|---|
| `upclat_clkdiv2` | 1 | 2 | 245.28 by 11.08 um |
| `upclat_clkdiv4` | 2 | 4 | 311.52 by 11.08 um |
| `upclat_clkdiv8` | 3 | 8 | 377.76 by 11.08 um |

| Slice | Leaves, left to right | Width | Role |
|---|---|---|---|
| bias | `upclat_bias_1` | 31.68 um | VBN for the row from 50 uA into IREF |
| input | `upclat_rx_1`, two `upclat_buf_1` | 50.40 um | the receiver drives the first buffer, which drives the second buffer (the first divider's clock) and the retiming clock line |
| divider | `upclat_div2_1`, `upclat_buf_1` | 66.24 um | divides by two; the buffer clocks the next slice's divider, or drives the flip-flop's data in the last slice |
| retiming | two `upclat_buf_1`, `upclat_dff_1`, `upclat_buf_1` | 93.12 um | the first buffer restores the clock line and drives the second, which clocks the flip-flop; the flip-flop retimes the last divider's output to the input clock, and the output buffer drives OUT and OUTN |

| Port | Direction | Pin |
|---|---|---|
| CK, CKN | input | Metal2, the receiver's A and AN pins. CML clock from 1 GHz to the stated rate, each pin between VDD − 0.37 V and VDD, with 30 ps edges or, at the stated rate, a sine of that swing. A clearly smaller swing fails to divide at the stated rate. A slow sine fails to divide, because the first divider toggles several times on each slow crossing. |
| OUT, OUTN | output | Metal2, the output buffer's Y and YN pins; drives two `upclat_buf_1` inputs placed beside the macro, the load of its figures |
| IREF | input | Metal2, the bias cell's IREF pin; 50 uA reference current, which the figures need. A lower current takes the swing under its floor at the slow corner, and further down stops division at the stated rate. |
| VDD, VSS | inout | the Metal4 straps |

The last buffer's YN drives the flip-flop's D. The flip-flop's Q drives the
output buffer's A and its QN drives AN, and the buffer's Y and YN are OUT and
OUTN, so OUT is the inverse of the last divider's Q, retimed to CK. The buffer
keeps the macro's load off the flip-flop's outputs, which settle too slowly to
swing 300 mV at the /2 macro's stated rate when they drive OUT directly. VBN,
VNW and VSUB are internal. The rings of
all leaves join by abutment, and `upclat_endcap_tie` ties VNW to VDD and VSUB
to VSS, so the macro's LEF is CLASS BLOCK with its wells tied inside.

The tiler draws the wiring on Metal3 over the leaves. Each jumper runs on a
free horizontal track (y = k · 0.42 um, tracks 2 to 11 below the bias track
and 13 to 22 above it) and lands on each Metal2 pin with two Via2 cuts on
neighbouring tracks. The bias track divides Metal3 into two halves, so a
jumper from an output below it to an input above it (the receiver's YN to the
first buffer's AN, each divider's QN to its buffer's AN, and the flip-flop's
QN to the output buffer's AN) crosses it on Metal4, with two Via3 at each
end. The retiming clock line runs from the first input buffer over the
divider slices to the first retiming buffer, one net below the bias track and
one above it. At every slice boundary a VSS strap and
a VDD strap, each 1.40 um of Metal4 centred 0.96 um to either side of the
boundary, meet their own supply band through six Via3. The row sits 0.50 um above the
macro's origin, so the supply bands lie inside its boundary.

`make macros`, which `make views` runs, builds the macros. For each one it
writes the CDL from the schematic and then runs the tiler:

```sh
sh xschem/netlist.sh --cdl upclat_clkdiv4 build/cdl
python macro/tiler.py upclat_clkdiv4
```

The tiler reads the slice list `macro/slices.yaml`, the leaves' GDS from
`build/gds/` and their LEF from `lef/`, and takes the macro's ports and their
directions from its CDL. It writes `build/gds/upclat_clkdiv4.gds`,
`build/lef/upclat_clkdiv4.lef` and the placement report
`build/macro/upclat_clkdiv4.md`, each through a temporary file, and prints
each net's tracks as it routes. It refuses the following, names the cause and
writes nothing.

| Refused | Example |
|---|---|
| a gap between two leaves of a slice | a leaf at x 52.90 um after one that ends at 52.80 um |
| an overlap | a leaf at x 52.32 um over one that ends at 52.80 um |
| an unknown cell | a cell with no LEF in `lef/` or no GDS in `build/gds/` |
| a macro with no, or more than three, divider slices | `upclat_clkdiv16: 4` in the slice list |
| a leaf whose LEF disagrees with its GDS | a rebuilt leaf whose LEF was not copied with `make update` |
| nets that find no route in 40 orders of routing | |
| wiring under the kit's Metal3 or Metal4 width or space, or its Via2 or Via3 space | |

These are the macros' views.

| View | File | Made by |
|---|---|---|
| Schematic | `macro/upclat_clkdivN.sch` | drawn in xschem from the leaves' symbols |
| CDL | `cdl/upclat_clkdivN.cdl` | `xschem/netlist.sh`, committed |
| Slice list | `macro/slices.yaml` | written |
| Layout | `build/gds/upclat_clkdivN.gds` | `macro/tiler.py`, not committed |
| LEF | `lef/upclat_clkdivN.lef` | `macro/tiler.py`, committed |
| Placement report | `build/macro/upclat_clkdivN.md` | `macro/tiler.py` |

`signoff run signoff/upclat_macro.toml` signs the macros off as cells with
`row = false` under the locked limits `signoff/upclat_macro.limits.toml`, and
`make test` runs it after the leaves' sign-off. Its drc, lvs, pex, lef,
original, rebuilt and faults pass. Its spec and logic run the benches
`clkdiv2`, `clkdiv4` and `clkdiv8` (below), which meet every locked row.
`make macro-budget` writes the rail-current budget
`build/macro/rails.md` from the leaves' bench currents, and
`doc/reports/macros.md` gives the budget and the kit's DRC runs on each macro.

### Stated rates

The retiming flip-flop samples the last divider's output with the input
clock. Both paths start at the output of the first input buffer. The clock
reaches the flip-flop through the two retiming buffers, t_clk later. The data
passes the second input buffer and then, in each of the N divider slices, a
divider and its buffer, so it arrives D = t_buf + N (t_cq + t_buf) later.
Setup at the next input edge needs D + t_setup − t_clk < T_in, and hold needs
D > t_clk + t_hold. Each macro states its upper input rate at each corner as
the least of four rates, less a margin of 10 %, rounded down to a multiple of
0.05 GHz so that it is one rate of the bench's list.

| Term | Source |
|---|---|
| `setup` | 1 / (D + t_setup − t_clk), from the committed Liberty |
| `div2.max_toggle_ghz` | the divider's bench, from the committed figures `doc/cells/figures.csv` |
| `dff.max_clock_ghz` | the flip-flop's bench, from the same file |
| `rx.max_toggle_ghz` | the receiver's bench, from the same file |

`python -m upclat.rates` writes the stated rates to `macro/rates.csv`, each
with its limiting term, the setup rate, the three bench rates, D, t_clk,
t_setup, t_hold and the hold margin. It fails on a missing or garbled figure,
a table point outside a Liberty table, or a macro whose data path misses the
hold time. `make views` writes `build/macro/rates.csv` (target
`macro-benches`), and signoff's rebuilt holds the committed file equal to it.

Each delay is the slower of the rising and falling edge, and of Q and QN for the
divider. The loads are 30 fF on each buffer, which drives a divider's or the
flip-flop's clock pins (24 to 25 fF) or two buffer inputs, with the jumper,
and 15 fF on the receiver, on each divider, on the last slice's buffer and on
the first retiming buffer, which drive one buffer input or the flip-flop's D
(8 fF) with the jumper.
The tables give a transition on the output scale and read it on the 0.37 V
input scale (see Liberty for CML), so the transition at each input is its
driver's tabled output transition times 0.37/VDD, the greater of the rising
and falling one. The receiver is read at the tables' least transition, 50 ps,
since the sources' 30 ps edges are 15 ps on the input scale. A transition so
taken includes the slow settling tail of the output edge, so the rule is a
little slower than the circuit: a divider slice (t_cq + t_buf) reads 226 ps
at the slow corner, against 210 ps between zero crossings in a run by hand
of the extracted `upclat_clkdiv8` at 1 GHz.

| Macro | Typical: setup rate, stated rate, limit | Slow: setup rate, stated rate, limit |
|---|---|---|
| `upclat_clkdiv2` | 4.705, 3.15 GHz, `div2.max_toggle_ghz` | 4.323, 2.70 GHz, `div2.max_toggle_ghz` |
| `upclat_clkdiv4` | 2.323, 2.05 GHz, `setup` | 2.123, 1.90 GHz, `setup` |
| `upclat_clkdiv8` | 1.542, 1.35 GHz, `setup` | 1.408, 1.25 GHz, `setup` |

The two retiming buffers give t_clk = 116.0 ps typical and 125.8 ps slow,
against 68.5 and 74.0 ps for the single retiming buffer drawn before.

### Benches

The benches `clkdiv2`, `clkdiv4` and `clkdiv8` are signoff command benches.
`benches/clkdiv.py` writes their decks around the extracted macro and the
corner's header, runs them two at a time with one ngspice thread each, and
judges the waveforms. The macro's pins are driven by ideal CML sources with
30 ps edges between VDD − 0.37 V and VDD, IREF takes 50 uA, and the macro's
VDD has a source of its own, so that its current can be read. OUT and OUTN are
each loaded by two extracted `upclat_buf_1` with a bias mirror of their own
(`build/extracted/upclat_buf_1.spice` and `upclat_bias_1.spice`, which the
target `macro-benches` writes). The bench reads the corner's stated rate from
`macro/rates.csv` and runs these transients:

| Runs | Clock | Start states |
|---|---|---|
| 6 | square, at 1 GHz, at the stated rate and 0.25 GHz above it | 0 and 1 |
| 1 | sine of the same swing, at the stated rate | 0 |
| 4 | 1 GHz, stopped high or low at 3.6 ns, both pins at VDD for 20 ns, then both at VDD − 0.18 V for 20 ns | 0 and 1 |

The dividers have no reset, so `.ic` sets every divider's Q and QN, its
master (MQ, MQN), the flip-flop's master and outputs (the inner nets `flop_p`
and `flop_n` of the extracted macro), and OUT and OUTN. In start state 0
every Q and OUT is low, in state 1 high. The input clock starts low, so the
first divider's master holds QN, every later divider's master (its clock is
the previous Q) holds high, and the flip-flop's master holds D, the last
divider's QN. Each square and sine run settles four input periods and is
judged over three output periods.

| Figure | How it is judged |
|---|---|
| `divides` | 1 when every run at 1 GHz and at the stated rate, from both start states, and the sine pass the edge judge below |
| `max_rate_ghz` | the highest listed rate at which every run of that rate and of each lower listed rate passes |
| `idle_edges` | OUT edges from 2 ns after the stop to the end of the run, over the four idle runs |
| `swing_mv` | the smaller peak-to-peak of OUT and OUTN over the judged window, at the stated rate from state 0 |
| `idd_ua` | the mean current of the macro's VDD over the same window |
| `latency_ps` | the greatest lag from a rising CK edge to an OUT crossing at the stated rate, both start states |

The edge judge is that of the flip-flop and divider benches
(`benches/edges.py`). At 1 GHz from state 0 each OUT edge is taken to follow
the latest rising edge of CK − CKN before it, and the mean lag is the latency,
which must be under half an input period. In every run, exactly six OUT
edges must lie in the window. Each edge's cause is the rising input edge
nearest to the edge's time less the latency, and the edge must lag its cause
by the latency to within a quarter input period. Successive edges must
alternate and lie 2^(N−1) input periods apart. An OUT
that follows the falling input edge, skips an edge or divides by another
ratio fails. The idle runs are checked as in the receiver bench
(`benches/rx.py`): the clock must stop in its phase, the pins must sit within
10 mV of VDD and then 150 to 230 mV below it. A missing, garbled or cut-off
waveform, an ngspice error or an `.ic` on a node that the extracted netlist
lacks prints no figure, and the command exits 1.

These are the figures of `signoff run signoff/upclat_macro.toml` on a clean
clone of commit 23e08a1, which `doc/cells/macro_figures.csv` and the macros'
datasheet pages hold, typical / slow. That run ended in SIGNOFF PASS.

| Figure | `upclat_clkdiv2` | `upclat_clkdiv4` | `upclat_clkdiv8` | Row |
|---|---|---|---|---|
| stated rate (GHz) | 3.15 / 2.70 | 2.05 / 1.90 | 1.35 / 1.25 | |
| `divides` | 1 / 1 | 1 / 1 | 1 / 1 | at least 1 |
| `max_rate_ghz` | 3.15 / 2.7 | 2.3 / 2.15 | 1.6 / 1.5 | at least 2.5, 2 and 1.5 |
| `idle_edges` | 0 / 0 | 0 / 0 | 0 / 0 | at most 0 |
| `swing_mv` | 329.11 / 330.66 | 379.83 / 390.95 | 383.82 / 395.16 | 300 to 500 |
| `idd_ua` | 2253.0 / 2093.7 | 2841.0 / 2636.8 | 3442.7 / 3194.1 | stretch |
| `latency_ps` | 298.93 / 333.72 | 317.24 / 359.03 | 325.78 / 364.48 | none |

On `upclat_clkdiv2`, added wiring on OUT and OUTN takes the swing under
300 mV at the stated rate.

Every locked row is met. With the
single retiming buffer drawn before, `signoff run signoff/upclat_macro.toml
-j 2` on the working tree that added the benches also missed the idle rows at
the slow corner (4, 2 and 2 output edges) and `max_rate_ghz` of
`upclat_clkdiv4` and `upclat_clkdiv8` (1.95 and 1.4 GHz slow). In those idle
runs the flip-flop's master flipped some 4 ns after the pins moved together to
the common mode, where the static clock difference after two buffers was about
190 mV. The clock now passes three buffers after the receiver, and t_clk is
52 ps longer at the slow corner, so the setup rule states higher rates. From start state 0 the D of `upclat_clkdiv4` and
`upclat_clkdiv8` agrees with the stored value at the stop, so the idle runs
take both start states.

The stated rate of `upclat_clkdiv2` is bound by the divider's toggle rate, so
the clock path does not move it. At that rate OUT toggles every input period
and does not settle in it. When the flip-flop drove OUT directly, its
2.3 kOhm loads against its own outputs and the two load buffers settled with
a time constant of about 150 ps, and OUT swung 294.95 mV (typical) and
296.83 mV (slow) from start state 0 in the sign-off run of the tree with two
retiming buffers. The output buffer, with 1.94 kOhm loads, now drives OUT,
and the flip-flop drives one buffer input and its jumper. OUT swings 329.16
and 330.04 mV, and 374.48 and 383.27 mV at 1 GHz in the same run. The buffer
adds 167 to 188 uA of supply current and 38 to 45 ps of latency to each
macro. The
step above the stated rate shows the margin. At 2.95 GHz (slow) and 3.4 GHz
(typical) the first divider of `upclat_clkdiv2` no longer divides, just under
the divider bench's toggle rates of 3.0 and 3.5 GHz. In `upclat_clkdiv4` and
`upclat_clkdiv8` the step above the stated rate divides.

One extracted `upclat_clkdiv8` run at the slow corner (1 GHz, 29.6 ns, steps
of at most 20 ps) took 12.7 s on one core, run by hand alone. The whole
`clkdiv8` bench at the slow corner, eleven runs two at a time, took 80 s
within the sign-off run. `signoff run signoff/upclat_macro.toml -j 2` took
295 s on a shared eight-core machine: drc 22 s, the benches 187 s (spec and
logic share their runs) and the planted faults 107 s.

### Shuttle

`make shuttle` prepares the macros for a shuttle and writes its report
`build/shuttle/report.md`. `make test` runs it after the macros' sign-off. It
runs three checks on each macro:

| Check | Runs on | Tool |
|---|---|---|
| fill | a copy of the macro | the kit's `filler.py` (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) |
| kit DRC and density | the filled copy | `signoff run signoff/upclat_macro.toml -D variant=shuttle --only drc` |
| antenna | the macro as drawn | the kit's `run_drc.py --antenna_only` |

The kit's filler fills only the inside of a seal ring (EdgeSeal, 39/0), so
`macro/shuttle.py` draws a ring just outside the macro's boundary for the
filler's run and takes it off again before it writes the filled copy to
`build/shuttle/filled/`. The fill therefore reaches the macro's boundary. The
variant `shuttle` includes `signoff/upclat_macro_shuttle.toml`, which reads the
filled copies, sets `density = true` and names the run `upclat_macro-shuttle`.
The default variant `drawn` includes `signoff/upclat_macro_drawn.toml`, which
reads `build/gds/` and leaves the density rules out. Signoff's drc leaves
antennas aside, so the kit's antenna deck runs by itself, each macro in
`build/shuttle/antenna/NAME/`, and its markers are counted from its report
database.

The report lists every check with its result and command, the density
markers behind a failed density check, and the checks that `make shuttle`
does not run, each with its reason. The target fails when any check fails or
can't run, which includes a missing or unreadable report and a deck that
stopped early. An antenna violation is fixed in the design, with a `dantenna`
diode in the schematic and the layout alike, and is never waived.

On the current macros the fill, the kit's DRC on the filled copies and the
antenna deck pass, and the density rules fail. The kit's density rules set
global minimum densities over the whole layout, and a macro of one 11.08 um
row stays under them after the kit's fill: its TopMetal fill pattern needs a
13.05 um pitch, and Metal2 reaches only 8.6 to 9.0 %.

## Setting up

You need these tools on the machine.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) | PCells, DRC and LVS decks, xschem symbols, models |
| xschem | netlists and CDL |
| KLayout, with the `klayout` Python module | device placement, layout scripts, kit DRC and LVS, LEF |
| Python 3.11 or later, with the `klayout` and `yaml` modules | the `upclat` package and its tests, in the environment `build/venv` |
| Python 3.12 or later | klayout-pex, the second extraction, in its own environment `build/kpex-venv` |
| `signoff` | sign-off checks and bench runs (installed on the machine, not part of this repository) |

The Makefile sets `KLAYOUT_PATH` to the kit's KLayout folder and puts
`python/` on `PYTHONPATH`, so you only set `PDK_ROOT` when the kit is not under
`/opt/pdk`. With the tools in place, two commands build and check everything.

```sh
make
make test
```

`make` builds every view of every cell: the netlists and CDL from xschem, the
device layouts from the netlist generator, the GDS from the KLayout Ruby
scripts and the LEF. `make test` builds the views too and then runs these
stages, printing the elapsed time of each.

| Stage | Command |
|---|---|
| Python environments | `make venv kpex-venv` |
| Unit tests | `python -m pytest -q tests` |
| Kit LVS of every cell | `make kit-lvs` |
| Second extraction of every cell with klayout-pex | `make kpex` |
| Routed block in OpenROAD | `make block` |
| Characterisation and models | `make lib models` |
| Kit DRC of the row template tiles | `make template-drc` |
| QA deck on every leaf and on an abutted row | `make qa` |
| One slow-corner transient of the extracted buffer | `signoff sim signoff/upclat.toml buf --corner slow_1p08V_125C` |
| Sign-off | `signoff run signoff/upclat.toml` |
| Datasheet figures against the run | `python -m upclat.datasheet check --run build/signoff/upclat/spec/values.csv` |
| Spec on the second extraction | `signoff run signoff/upclat.toml -D variant=-kpex -D extracted=build/kpex/{cell}.spice --only spec` |
| Sign-off of the macros | `signoff run signoff/upclat_macro.toml` |
| Macro datasheet figures against the macro run | `python -m upclat.datasheet --config signoff/upclat_macro.toml --figures doc/cells/macro_figures.csv check --run build/signoff/upclat_macro/spec/values.csv` |
| Stated rates against the macro run | `python -m pytest -q tests/test_rates.py::test_stated_rate_within_max_rate` |
| Shuttle checks of the macros | `make shuttle` |

In the `.ci/run` of commit 7fd63f2 on a clean clone with eight cores, started
from `env -i` with an empty HOME, the whole run took 943 s. The longest stages
were the macros' sign-off run (237 s), the sign-off run (203 s), the unit tests
(129 s) and characterisation (117 s); `make shuttle` took 45 s.
The same run of commit 7fd63f2 held to two cores (`taskset -c 0,1`) took
2622 s of the 60 minutes that CI allows, with characterisation at 596 s,
within the 12 minutes that the plan's budget gives it on two cores, the
sign-off run at 511 s, the macros' sign-off run at 556 s and `make shuttle`
at 65 s.

`make test` runs the views, kit LVS, second extraction and QA deck stages
with `make -j JOBS`, where `JOBS` defaults to the number of cores, because
each cell's run has its own folder. Note that the kit's PyCell library writes
its preprocessed modules under fixed names in the temporary folder and removes
them once loaded, so two KLayout runs that share a temporary folder can fail
with a missing `*_code_pre.py`. Python also compiles those modules into a
`__pycache__` folder beside them unless `PYTHONDONTWRITEBYTECODE` is set. Each
KLayout run that the Makefile or a test starts therefore gets a `TMPDIR` of
its own (under `build/tmp/` for make), and the netlist generator runs KLayout
in a fresh temporary folder that it removes afterwards, so an output folder
holds only the outputs whatever the shell sets.

Both commands create the Python environments they need. `build/venv` holds
the `upclat` package and pytest, and sees the system's site packages, because
the LEF writer reads GDS with KLayout's own Python module. `build/kpex-venv`
holds klayout-pex, which needs Python 3.12 or later. Each is made from the
first of `python3`, `python3.14`, `python3.13`, `python3.12` and `python3.11` on
`PATH` that qualifies, so on Debian 13 both come from the system's `python3`.
You can name the interpreter with `BASE_PYTHON=...` and `KPEX_BASE_PYTHON=...`.
An interpreter that is too old, lacks a module or does not run is refused with
the reason, and nothing is installed.

On a fresh Debian machine, `.ci/run` installs the Debian packages that the
build needs and then calls `make test`. CI runs this script. To try it as a
new user would, run it on a clean clone from an environment that holds only
`PATH`, `PDK_ROOT` and an empty HOME, so that no variable of your own shell
(`PYTHONDONTWRITEBYTECODE`, `TMPDIR`, a locale) can hide a fault.

```sh
c=$(mktemp -d)/c && git clone . $c && cd $c && \
  env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME="$(mktemp -d)" bash .ci/run
```

## Sign-off verdict

The last line of a `signoff run` is its verdict. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which `make test` prints just before the run,
so it appears in every CI log. Until every planned cell and bench exists, a
full run can end at best in `SIGNOFF OPEN`.
The full report is written to `build/signoff/upclat/report.json`.

## Flow

Each cell goes through the same steps, driven by the Makefile. CELL stands for
the cell name.

| Step | Command | Output |
|---|---|---|
| Netlist | `sh xschem/netlist.sh CELL build/netlist` | `build/netlist/CELL.spice` |
| CDL | `sh xschem/netlist.sh --cdl CELL build/cdl` | `build/cdl/CELL.cdl` |
| Devices | `python -m upclat.generate build/netlist/CELL.spice build/devices/CELL.oas` | `build/devices/CELL.oas` |
| Layout | `klayout -n sg13g2 -zz -r layout/cells/CELL.lym -rd devices=build/devices/CELL.oas -rd output=build/gds/CELL.gds -rd template=layout/template.yaml` | `build/gds/CELL.gds` |
| Cell LEF | `python -m upclat.lef --template layout/template.yaml --cdl build/cdl/CELL.cdl build/gds/CELL.gds build/lef/CELL.lef` | `build/lef/CELL.lef` |
| Site LEF | `python -m upclat.lef --template layout/template.yaml --site build/lef/CmlSite.lef` | `build/lef/CmlSite.lef` |
| Kit LVS | `make kit-lvs` | `build/kit_lvs/CELL.log`, and `CELL.ok` when the netlists match |
| Second extraction | `make kpex` | `build/kpex/CELL.spice`, after klayout-pex's own LVS matches the CDL; `CELL.miss` for a listed miss (`KPEX_MISSES`) |
| Template DRC | `make template-drc` | `build/template/drc/`, fails on any marker |
| Committed views | `make update` | copies of the CDL in `cdl/` and of the LEF in `lef/` |
| Characterisation | `make lib` (`python -m upclat.char`) | `build/lib/CORNER/upclat.lib`: timing of the buffer, the receiver, the AND2, XOR2 and MUX2 gates, the latch, the flip-flop and the divider, area and pins (with each input's capacitance at 50 uA) of the tail current cell and the bias mirror, committed under `lib/` |
| Models | `make models` (`python -m upclat.verilog`) | `build/verilog/CELL.v` from the typical Liberty, with specify delays, committed under `verilog/` |
| Pictures | `make pictures` | `build/pictures/CELL.png`, each layout in the kit's layer colours |
| Sign-off | `signoff run signoff/upclat.toml` | `build/signoff/upclat/report.json` |

The netlists are xschem's LVS netlists (no spice prefix, the top level as a
`.subckt`). The CDL differs only in its first lines, where the `sch_path` line
that holds the checkout's path is replaced by a header naming the command.

The generator reads the LVS netlist and passes every PCell parameter as a
string, in the way shown in IHP AnalogAcademy, Module 1 (Bandgap Reference),
Part 3: Layout and Physical Verification. It differs from that tutorial in one
respect. It places one `ng=1` PCell per finger, so that the macros can
interleave fingers, and tags each instance with the properties `device` (the
netlist name, such as `MM1`) and `finger` (0, 1, ...). The device layout is
written as OASIS because GDS drops these string-named properties. A netlist the
generator cannot read is refused with the file and line.

The CDL and LEF in `cdl/` and `lef/` are committed. The `rebuilt` check of
`signoff` holds them equal to fresh builds, so run `make update` and commit the
copies whenever you change a schematic, a layout script, a macro or the
template. GDS, device layouts and extraction output are never committed.

## Benches and faults

A bench is an ngspice deck in `benches/` that prints each of its figures as
`name = number`. `signoff` runs it on the extracted cells at both corners and
judges the figures against the locked limits in `signoff/upclat.limits.toml`
and the project's own rows in `signoff/upclat.toml`. Every bench takes VBN
from `upclat_bias_1` fed with 50 uA, and every input and clock of a gate comes
from a `upclat_buf_1`. You can run one bench by itself.

```sh
signoff sim signoff/upclat.toml latch --corner slow_1p08V_125C
```

| Bench | Figures |
|---|---|
| `buf.sp` | `delay_ps` (the slower edge, between differential zero crossings), `swing_mv` (the smaller of Y and YN), `itail_ua`, with a fan-out of two buffers; `max_toggle_ghz`, the highest input rate of a list from 2 to 8 GHz, 0.25 GHz apart, at which that rate and every lower one keep a peak-to-peak swing of 300 mV on Y and on YN with one output edge for each input edge, over two input periods after two settling periods; the search stops at the first rate that fails, and a run that cannot be judged prints no figure |
| `latch.sp` | `hold_mv` (Q minus QN after 5 ns of hold against opposing data), `clk_q_ps` (the slower edge), `swing_mv`, `tail_node_mv` (the lowest tail node while switching), `itail_ua`, `loop_gain`; `max_toggle_ghz`, as the buffer's for D from 1 to 7 GHz with the clock held high through its buffer |
| `tail.sp` | `iout_ua` (OUT at 0.60 V), `iout_low_ua` (OUT at 0.20 V), `ratio_error_pct`, each with 50 uA into IIN |
| `bias.sp` | `vbn_mv`, and `itail_ua` of a four-unit tail on that VBN with its drain at 0.60 V |
| `and2.sp` | `delay_ps` (the greatest over every input, output edge and sensitising state), `swing_mv` and `tail_node_mv` (the least over the same cases), with a fan-out of two buffers; figures from `benches/gates.py`; `max_toggle_ghz`, the least over the inputs of the buffer's search from 1 to 7 GHz, each input toggled with the other at 1, the log naming the input that gave it; an input's search also stops once it passes the least rate of the inputs searched before it |
| `xor2.sp` | as `and2.sp`, over the eight cases of A and B, all sensitising; each input's toggle search holds the other at 0 |
| `mux2.sp` | as `and2.sp`, over the 24 edges of A, B and S, twelve of them sensitising; the toggle searches run S with A at 0 and B at 1, A with B and S at 0, and B with A at 0 and S at 1 |
| `dff.sp` | `clk_q_ps` (CK to Q, the slower edge), `swing_mv`, `tail_node_mv` (the lower of the two latches' tail nodes), `loop_gain` (the slave's, with its outputs forced and its clock held low), `hold_master_mv` and `hold_slave_mv`; `max_clock_ghz`, the highest clock rate of a list from 1 to 7 GHz, 0.25 GHz apart, at which that rate and every lower one pass, with D from its own buffer changing half a period after each rising clock edge; a rate passes when Q makes one edge a period over four periods after four settling periods, each edge following its rising clock edge as a divider's must (below) and taking D's level at that edge. The deck stops at the first rate with another count of edges |
| `div2.sp` | `divides` (a div2, a buffer and a second div2 divide 3 GHz by four from each of the four start states), `max_toggle_ghz` (the highest of 1 to 8 GHz below which every rate of the list divides), `swing_mv` at 3 GHz, `idd_ua` at 3 GHz, `power_uw` at 1 GHz, `hold_master_mv`, `hold_slave_mv` and `self_osc_ghz` |
| `rx.sp` | `swing_mv` and `delay_ps` (the slower edge) at 1 GHz, `max_toggle_ghz` (from 1 GHz in 0.25 GHz steps, stopping at the first rate under a 300 mV swing or without an output edge for each input edge), `idd_ua` at 1 GHz, `hold_mv` (the least of four idle readings, Y above YN counted positive) and `idle_edges`; the idle cases stop the running clock once in each phase, hold both inputs at VDD and then at the common mode for 20 ns each, and `benches/rx.py` judges them |
| `kit_div2.sp` | `max_toggle_ghz` (the highest of 1 to 8 GHz at which the kit's `sg13g2_dfrbp_1` with QN fed back to D divides by two), `power_uw` (its own supply at 1 GHz); stretch rows only, for comparison with the CML divider |

The same benches also run on klayout-pex's netlists through the configuration's
variant `-kpex`, whose report goes to `build/signoff/upclat-kpex/`. klayout-pex
combines a transistor's fingers for its LVS, and the kit's model gives one
W 16 um finger about a third more current than four of W 4 um, so
`upclat.kpex` gives every combined transistor its schematic finger count
(`ng`) and every matched net its schematic name before the netlist is used.

The gate benches follow the second review's rule S2. Each deck turns every
input pair over once in each direction in each state of the other inputs, one
edge a nanosecond, so the AND2 and the XOR2 run eight cases and the MUX2
twenty-four. `benches/gates.py`, run as each bench's `post` step, holds the same
schedule and judges each case from the waveforms. In a state that sensitises
the input, Y − YN must cross zero once, the function's way, after the input's
own crossing. In a state that does not, it must stay at least 100 mV on its
side. Both settled levels must be logic levels that move by no more than 2 mV
in the 200 ps before the next edge. `delay_ps` is the greatest delay over every
sensitising case, `swing_mv` the least swing (the smaller of Y and YN) and
`tail_node_mv` the lowest tail node over the same cases, each printed with the
case that gave it. A case that fails, or a waveform file that is missing,
garbled or cut off, leaves every figure unprinted, so the gate's rows fail.
`tests/test_gates.py` runs `benches/and2.sp` once more with an ngspice `.meas`
of one case and holds the script's delay to it within 1 %.

The flip-flop and divider benches write their waveforms with `wrdata`, and
`benches/edges.py`, run as each bench's `post` step, reads them and prints the
figures that come from edges. A rate counts as divided only when, over a fixed
window after six settling input periods, every output edge follows the rising
clock edge that should cause it, one clock edge apart for a divider alone and
two for the chain. The cause of an output edge is the rising clock edge nearest
to the edge less the latency measured at 1 GHz, which must be under half a
period there, and every lag must lie within a quarter of an input period of
that latency. A divider that skips an edge, divides by three or follows the
falling clock edge therefore fails, and a missing, garbled or cut-off waveform
file voids the run.

For the stopped-clock figures (the revised plan's review, R4) the clock stops
high for 5 ns and then low for 5 ns, with the data opposing the stored value,
once through `upclat_buf_1` and once from sources that swing 0.30 V. The
difference Q − QN just before each restart, signed so that the stored value is
positive, is the master's hold (clock high, slave transparent) and the slave's
hold (clock low). Any output edge inside a stop leaves both figures unprinted,
so their rows fail. `self_osc_ghz` is the rate at which the divider runs by
itself with both inputs of its clock buffer at VDD − 0.18 V. It is a stated
figure, and the macro's input stage must stop it.

The latch's `loop_gain` is measured on a second latch that holds, its clock
from its own buffer and its outputs forced about the common mode. The
differential conductance of the forced outputs, against the same with the tail
off, gives 1 plus the hold pair's net negative conductance over the loads',
which is (gm − gds) R. The project's own row holds it at 2 or more.

A planted fault is a patch in `tests/faults/` that says in its first lines that
it is a deliberate test bug. Each has a `[[fault]]` entry in
`signoff/upclat.toml`, and signoff's `faults` check applies it to a copy,
rebuilds and requires the named check to fail.

| Fault | Patch | Caught by |
|---|---|---|
| `tail_node_contacts` | removes every contact of the source regions that join the buffer's pair to its tail | `lvs` |
| `latch_d_swapped` | swaps D and DN at the latch's data pair in the schematic, the CDL and the layout's pins | `logic` |
| `master_slave_cut` | cuts the Metal1 wire from the master's Q to the slave's data gates in `upclat_dff_1` | `lvs` |
| `weak_master` | narrows the master hold pair of `upclat_div2_1` to W 4 um in the schematic and the CDL, which the layout follows, so lvs passes | the `div2` bench's `div2_hold_master` row |
| `pair_dummies` | drops the edge dummies of `upclat_buf_1`'s pair from the schematic, the CDL and the layout, so lvs passes | `make qa` (`pair.dummy`) |
| `broken_ring` | cuts the lower ptap band of `upclat_latch_1` over 1 um | `make qa` (`ring.broken`) |
| `ring_wrong_net` | ties the inner ring of `upclat_buf_1` to the VDD rail | `make qa` (`ring.net`), and `lvs`, which finds VDD shorted to VSUB |
| `centroids` | orders the data pair of `upclat_latch_1` as D A A B B D, with the dummies' drains moved in the schematic and the CDL so lvs passes | `make qa` (`pair.centroid`) |
| `jumper_cut` | the tiler leaves out the Metal3 jumpers from the first divider slice to the second in `upclat_clkdiv4` (entry in `signoff/upclat_macro.toml`) | `lvs` |
| `retime_clock_inverted` | the first retiming buffer takes line_n on A and line_p on AN in the macros' schematics, the CDL and the tiler's wiring alike, so lvs passes and the flip-flop samples on the falling input edge (entry in `signoff/upclat_macro.toml`) | the `clkdiv4` bench's `clkdiv4_divides` row |

## QA deck

LVS cannot see a pair without edge dummies, a broken guard ring, a ring on the
wrong net or a pair whose halves have different centroids, so the project has
its own KLayout deck, `qa/upclat_qa.lydrc`. `make qa` runs it on every cell in
`CELLS` and on a row of every leaf abutted between `upclat_endcap_tie` and
`upclat_endcap` (`build/qa/upclat_qa_row.gds`, made by `qa/row.lym`). Each run
writes a report database and a log under `build/qa/`. Any marker fails the
target, and each marker line names the rule, the cell and the place in um.
For every layout that fails, the console shows its marker lines, each reason
that a check could not run and its verdict (`qa/summary.sh` prints them). A log
with no verdict of its own, such as that of a deck that crashed, is shown by
its last 20 lines.

| Rule | Fails when |
|---|---|
| `pair.dummy` | a differential pair has no dummy finger beside one of its outer fingers, on the same diffusion |
| `pair.centroid` | the gate centroids of a pair's two halves, or of a mirror's reference and output units, are more than 5 nm apart in x or y |
| `ring.broken` | a ring's NWell, pSD or Metal1 strip is interrupted, its Activ has a gap wider than 0.48 um (a lone cell's Activ may stop at most 0.24 um short of a side), or a row's rings are not closed by its end caps |
| `ring.net` | a ptap band is not on VSUB, an NWell band is not on VNW, or a band is joined to any other net, labelled or not (a rail counts only outside `upclat_endcap_tie`) |
| `via.single` | a landing, that is a connected area where a Metal1 and a Metal2 shape (or a Metal2 and a Metal3 shape) overlap, holds one via |

The deck reads the cell's CDL to learn its pairs and mirrors. A pair is two
transistors of one size that share a source and differ in gate and drain. A
mirror is a diode-connected reference with the units that share its gate and
source, and a dummy has its gate on its body. The layout's fingers are matched to
the CDL's devices through a netlist comparison, and every finger that matches
no device stops the pair rules with a message, as does a missing or garbled
CDL or GDS. In the row, the tie cap is left out when the ring nets are judged,
and the pair rules are left to the leaves.

Ring nets are judged on two flat extractions of the layout with its MOS
fingers. The second leaves out each band's Metal1 and tap Activ strips and the
Cont and Via1 cuts on them, so the band's net falls apart into the pieces that
meet the band. A piece is a fault when it carries another net's label, holds
the source or drain of a transistor that is not a dummy, or also meets the
other ring. Its marker is placed where it meets the band and, in the row,
names the cell there. A gate or a body on the band's net is allowed, so a
device held off by its gate on VSUB passes, and so does a dummy with one end on
VSS.

You can run the deck on one cell. It exits with 0 on a pass, 1 on markers and
2 when it cannot judge the cell; add `-rd row=1` for a row.

```sh
klayout -b -r qa/upclat_qa.lydrc -rd gds=build/gds/upclat_buf_1.gds \
  -rd cdl=cdl/upclat_buf_1.cdl -rd report=build/qa/upclat_buf_1.lyrdb
```

`Upclat.build` gives every joint that its wiring made with one via a second
cut, one cut pitch away where both metals have room, and rail drops and the
supply via stacks carry two cuts one above the other on the rail's centre line.
A joint with no room is printed during the build and left single, so that
`via.single` reports it.

A one-site spacer has no room for the template's ring Activ, which ends
0.24 um short of each side, so a row would have a 0.96 um gap in its rings
at every spacer. The spacer therefore carries ring islands of its own, 0.27 um
wide (0.105 um from each side, so two spacers keep Act.b), and taller than the
template's strips to meet Act.d: ptap from y 1.41 to 1.87 um with its pSD
raised to 1.90 um, ntap from 0.47 to 0.93 um, and the same mirrored at the
top. The end caps raise their pSD to the same height next to their inner side,
so that a spacer beside a cap leaves no pSD notch. In a row the neighbours'
wells cover the islands. A lone spacer fails NW.e in the kit's full deck
(`run_drc.py`), because a 0.48 um site cannot hold 0.24 um of NWell on each
side of an ntap, as it already failed NW.a, pSD.k and M3.d there. signoff's
drc, which runs on every lone cell, passes it, and the kit's full deck is clean
on the QA row and on the routed block.

## Liberty for CML

`python -m upclat.char` characterises the very netlists that `signoff extract`
writes, at both corners, with VBN from the extracted `upclat_bias_1` fed with
50 uA. It writes one ngspice deck for each cell, corner and arc, which loops
over its grid inside the deck, and runs the decks in parallel with one thread
each, each in its own folder under `build/char/`. Delay and transition tables
are 5 input transitions by 5 loads; setup, hold and pulse width are 3 by 3
and found by bisection with 6 steps. In the `.ci/run` of commit 13423d9 on
8 cores the characterisation stage took 230 s, against 174 s before the gates
came.

The buffer and the gates are characterised from their function. For each
input the characteriser finds every side state, a level of the other inputs
at which the output follows that input, and runs one delay deck that holds the
side state and turns the input over and back. The Liberty has one timing group
and one `internal_power` group for each side state, with the state as its
`when`, and the timing group also carries it as its `sdf_cond`. Each table is
then the delay of the one state that its `when` allows, which is what
signoff's `arcs` check compares, and each group has one sense, which the XOR2
needs. OpenSTA takes the slowest group when no case analysis sets the side
inputs. The side states do differ: in the MUX2 at the typical corner (200 ps,
15 fF) A to Y rises in 89.1 ps with B low and 72.4 ps with B high. The Verilog
model has one conditional path per group, whose condition is the group's
`sdf_cond`. The pins deck turns each input over once each way in every state
of the others, so each input's capacitance is the largest charge over swing of
its edges, and every state gets its leakage.

The flip-flop has CK to Q and QN tables, setup and hold of D against the
rising edge of CK, and a least pulse width for each clock level. The divider
has CK to Q and QN tables and the same pulse widths, and its state at power-up
is the configuration's `start` (Q low), which Liberty takes as state 0 and the
Verilog model as `START` 0. The divider's clock pins carry a
`max_transition` of 300 ps, and its tables stop there. A slower clock lingers
near balance, where the divider runs by itself (`self_osc_ghz`), so one slow
edge can toggle it twice.

Delays are timed at the nominal mid-swing, VDD − 0.20 V, for inputs and
outputs alike, so a Liberty delay is close to the delay between differential
zero crossings that the benches measure, and a rising and a falling output are
timed at the same point of their swing. A threshold above mid-swing times the
rising output late on its settling tail and the falling one early. At
VDD − 0.15 V, where the library timed its outputs before, the latch's D to Q
read 123 ps rising and 49 ps falling at the smallest table point although the
circuit is symmetric. The transition points follow the 300 mV swing floor, so
that every output crosses them at both corners: VDD − 0.24 V and
VDD − 0.06 V.

Liberty has one set of threshold attributes. signoff reads an input's
thresholds as shares of its stated swing (VDD − 0.37 V to VDD) and an
output's as shares of the corner's VDD, so each corner's file writes them in
that form: the delay threshold is 45.9 % for inputs and 83.3 % (typical) or
81.5 % (slow) for outputs, and the transition thresholds are 80 % and 95 %
(typical) or 77.8 % and 94.4 % (slow). OpenSTA reads every threshold as a
share of VDD, which puts its input thresholds below the CML low level, so its
figures are a reading of the tables and not a timing of the circuit.
`tests/test_char.py` reads each committed file back under signoff's reading
and finds VDD − 0.20 V, VDD − 0.24 V and VDD − 0.06 V within 1 mV at each
corner. The characteriser fails when a settled output lies within 20 mV of a
threshold, and whenever a measure fails or a deck's output is missing or
garbled.

Note that a table transition stands for a slower input ramp than the output
edge that produced it, by VDD/0.37 (3.2 at the typical corner), because the
input's and the output's transition thresholds are read on different scales.
Static timing through a chain of CML cells therefore overstates transitions
and delays. This is listed in `signoff/pending`.

## Datasheets

Each leaf has a one-page datasheet, `doc/cells/CELL.md`, and
`doc/cells/README.md` indexes them. A page gives the cell's function, its
ports with their Liberty input capacitances, a picture of its layout, the
figures of one whole `signoff run` with a column for each corner, the Liberty
thresholds and, for the latch and the flip-flop, the greatest setup and hold,
the kit's nearest cell from the kit's own LEF and Liberty at the same corner,
and a waveform plot from the cell's bench. The divider's page also sets the
`kit_div2` bench's figures beside its own. A figure that the run did not
measure reads "not measured" with its row's reason from `signoff/pending`, and
a figure that misses its limit is marked with the reason. A page fails to build
when `signoff/pending` lists no row for either.

The pages are views. `make` writes them into `build/datasheets/` from
committed inputs only (`doc/cells/figures.csv`, the Liberty in `lib/`, the
LEF, the CDL and `signoff/pending`), and signoff's `rebuilt` check holds
`doc/cells/*.md` equal to them. After the sign-off run, `make test` runs
`python -m upclat.datasheet check`, which compares the run's
`spec/values.csv` with `doc/cells/figures.csv`. It fails when a figure has
moved by more than 1 % of its committed value (or 0.5 ps for a figure in ps,
where that is looser), when either side lacks a figure, and when a leaf has no
page.

After a change that moves a figure, renew the figures, plots and pages from
one whole run. The plots are drawn from the waveform files that the benches of
that run left in its folder, at the typical corner, so that the figures and the
plots come from the same run and nothing is simulated twice. Every run empties
its folder, so draw the plots before the next run.

```sh
signoff run signoff/upclat.toml
make figures plots RUN_COMMIT=$(git rev-parse --short HEAD) RUN_DATE=$(date +%F)
make datasheets && cp build/datasheets/*.md doc/cells/
```

| Target | Writes |
|---|---|
| `make figures` | `doc/cells/figures.csv` from `$(RUN)/spec/values.csv` (`RUN` is `build/signoff/upclat` unless given), with the run's commit and date |
| `make plots` | `doc/cells/CELL.svg` from the bench's waveform file in `$(RUN)/spec/BENCH/typ_1p20V_25C/` |
| `make pictures` | `doc/cells/CELL.png` within 800 by 600 pixels (and `build/pictures/CELL.png` at full size) |
| `make datasheets` | `build/datasheets/CELL.md` and `README.md` |

Each macro has a page too, `doc/cells/upclat_clkdivN.md`, with its ports, its
stated rate and the term that limits it (`macro/rates.csv`), the figures of one
whole `signoff run signoff/upclat_macro.toml` (`doc/cells/macro_figures.csv`),
the kit's flip-flop divider beside it, a picture and a waveform plot of the
bench's 1 GHz run. `make macro-figures macro-plots` takes a macro run as
`make figures plots` takes a leaf run, and `make test` compares the macro run's
figures with the committed ones in the same way.

The datasheets read Liberty with the PyPI package `liberty-parser` (import
name `liberty`), the committed files and the kit's alike, and LEF with
KLayout's LEF reader. The characteriser and the Verilog generator keep the
project's own Liberty reader, `upclat.liberty`.

## Layout scripts

A cell's layout script in `layout/cells/` calls `Upclat.build("CELL")` with a
block. The block runs twice. In the `:arrange` step the fingers are still
instances, and the script places finger rows, ABBA pairs and resistors. The
cell is then flattened, and in the `:wire` step the script draws the template
and the wiring. The macros in `layout/macros/` provide these calls.

| Macro | Provides |
|---|---|
| `cell.lym` | `Upclat.build`, which reads the device layout, runs both steps and writes the GDS through a temporary file |
| `template.lym` | `draw_template(width)`, the rails, supply bands, via stacks, rings, wells, implants, bias track and boundary |
| `abba_pair.lym` | finger rows, differential pairs drawn as D A B B A D with dummies at the active pitch, resistor placement |
| `centroid_mirror.lym` | a mirror's reference and output units symmetric about one centre, with diffusion breaks where the nets differ |
| `guard_rings.lym` | the closing segments of the rings at a row's ends, and the end cap's ties |
| `wiring.lym` | terminal straps, Metal2 crossings, contacts and vias, signal pins and labels |
| `latch.lym` | `Upclat::Latch`, one latch's tail, clock, data and hold pairs and loads at an offset, optionally mirrored, shared by the latch, the flip-flop and the divider |
| `flip_flop.lym` | `Upclat::FlipFlop`, the master and the mirrored slave with the wiring between them |
| `gate.lym` | `Upclat::Gate`, the latch's arrangement with a second input pair in place of the hold pair, for the AND2, XOR2 and MUX2 |

## Adding a cell

1. Draw the schematic and symbol as `xschem/CELL.sch` and `xschem/CELL.sym`.
   Draw the dummy devices in the schematic too (gate and outer diffusion on
   VSUB), so that LVS compares them.
2. Write `layout/cells/CELL.lym`, which loads the macros and calls
   `Upclat.build("CELL")`. Use `upclat_buf_1.lym` as the example.
3. Add the cell to `CELLS` in the Makefile.
4. Add the cell to `cells` in `signoff/upclat.toml`, with a `[[cell]]` entry
   giving `legal` and `levels` for its differential pins, and add its
   behavioural model as `verilog/CELL.v`.
5. When the locked limits name figures for the cell, write its bench in
   `benches/` and add a `[[bench]]` entry for it.
6. Run `make update` and `make test`, and commit the CDL and LEF copies.
7. Remove the cell's rows from `signoff/pending` once nothing under them fails.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | schematics and symbols, `netlist.sh`, the xschem set-up |
| `layout/` | the row template, the PCell placement script run by the generator |
| `layout/macros/` | KLayout Ruby macros shared by every cell |
| `layout/cells/` | one layout script per cell |
| `python/upclat/` | netlist reader, device generator, template reader, LEF writer, second extraction, Verilog generator, characteriser |
| `block/` | the routed block: its Verilog, the OpenROAD script, the GDS streamer and the rail budget |
| `macro/` | the macros' schematics, the slice list, the tiler and the macros' rail budget |
| `cdl/` | committed CDL, generated from the schematics |
| `lef/` | committed LEF of every cell and of `CmlSite` |
| `verilog/` | behavioural models: those of the buffer, the gates, the latch, the flip-flop and the divider generated from the typical Liberty, the others (no logic) written by hand |
| `lib/` | committed Liberty, one file a corner |
| `qa/` | the QA deck and the script that abuts the QA row |
| `benches/` | ngspice benches, and `edges.py`, which reads the flip-flop and divider waveforms |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, the template DRC script, the stage timer, the interpreter finder of the Python environments, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `.ci/` | the CI script |
| `doc/` | the design review table |
| `build/` | everything that `make` builds (not committed) |

The findings of the UPCLAT design review, with their fixes and the state of the
test for each, are tracked in `doc/design_review.rst`.
