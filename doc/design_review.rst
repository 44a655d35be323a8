======================
Design review findings
======================

This table follows each finding of the UPCLAT design review by its identifier,
from the failing case to the fix, the test or run that must catch the case,
and the state of that test now. The letter of each identifier gives the
review's section (T for Template and layout, C for Circuits, V for
Characterisation and views, B for Routed block and macro). A finding marked
confirmed was re-run on schematic netlists with the kit's models. The limits of
the figures named here are in ``signoff/upclat.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 22 14

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The ring Activ ran the full cell width, so at each side of a lone cell
       the NWell enclosure of the ntap and the pSD enclosure of the ptap were
       0. A ten-site tile failed NW.e and pSD.c1 at x = 0 and x = W.
     - Serious
     - The ring Activ ends 0.24 um short of each side, and the first and last
       site carry no ring contact. Wells, implants and Metal1 strips stay full
       width.
     - ``make template-drc`` runs the kit's DRC (``run_drc.py``, main and
       extra rules, no density) on an empty ten-site tile and on a tile with a
       minimum-length NMOS at each corner of the device zone. signoff's drc
       runs on the lone ``upclat_buf_1`` and on ``upclat_spacer_1`` between two
       buffers.
     - Run in the ``.ci/run`` of commit df313fc on a clean clone with an empty
       HOME. The template DRC reported 0 markers, signoff's drc no violation on
       either cell, and signoff's abutment no violation on 10 side-by-side
       junctions in 5 rows. Further leaves join signoff's drc as they are
       built.
   * - T2
     - An NFET whose Activ sat at y = 1.98 had its gate 0.18 um from the ptap
       band's pSD and its poly 0.03 um from the ptap Activ, against 0.30 um for
       pSD.j and 0.07 um for Gat.d.
     - Serious
     - The device zone starts 2.10 um from each rail (y 2.10 to 7.98). The cell
       grew from 22 to 24 tracks (10.08 um) to keep a 5.88 um zone for two
       device tiers.
     - ``make template-drc`` on the tile with a minimum-length NMOS (W 0.6 um,
       L 0.13 um) at each corner of the device zone. The kit's nmos PCell at
       W 0.15 um breaks Gat.e and M1.d by itself, so the corner devices are
       0.6 um wide. signoff's drc on the two cells, as for T1.
     - Run in the same ``.ci/run`` as T1, with 0 markers and no violation.
   * - T3
     - A 0.60 um Metal1 rail carries 0.58 mA, while the /8 row draws about
       1.9 mA. Fed from one end, the rail is 3.2 times over its limit and the
       far slice loses about 27 mV on each rail.
     - Serious
     - A 1.00 um Metal3 supply band runs over each rail, with a via stack at
       each cell side, and both are drawn by the template now. The macro will
       get Metal4 straps at every slice boundary, and the routed block pdngen
       Metal3 followpins with Metal4 straps.
     - The supply current in each cell's datasheet, and a written rail current
       budget for each macro, checked by hand against the process limits.
     - Run. ``make block-budget`` writes the routed block's budget
       (``doc/reports/routed_block.md``) from the benches' tail currents: the
       greatest rail stretch between two Metal4 straps carries 0.78 mA
       against 2.0 mA for the Metal1 rail and Metal3 band together, and the
       whole block draws 1.87 mA. The macros' budget
       (``doc/reports/macros.md``, ``macro/rails.py`` on each macro's GDS with
       the leaves' bench currents) puts at most 1.161 mA on a stretch between
       two strap feeds against 2.0 mA, 0.489 mA on the Metal1 rail against
       0.58 mA and 1.730 mA on a Metal4 strap and its six Via3 against 2.8
       and 2.4 mA; the whole ``upclat_clkdiv8`` draws 3.127 mA. Each leaf's
       datasheet gives its supply current. The budget is a calculation from
       the layout's feeds; no IR drop was simulated.
   * - T4
     - In D T T R T T D the reference unit shares diffusion on one side only,
       so its pitch differs and the output centroid lands 275 nm from the
       reference, which ``pair.centroid`` flags.
     - Moderate
     - The diffusion is broken on both sides of the reference unit
       (T T | R | T T, with dummies at both ends).
     - ``make qa`` on the clean ``upclat_tail_1``.
     - ``upclat_tail_1`` is built as D T T | R | T T D with a 0.22 um break on
       both sides of R. A script that intersected GatPoly with Activ in its
       GDS found the R and T gate centroids at x = 4.0800 um, 0.00 nm apart,
       and ``centroid_mirror.lym`` refuses to draw a mirror whose centroids
       differ by more than 0.5 nm. ``make qa`` runs the QA deck's
       ``pair.centroid`` on it in every ``make test``, and
       ``tests/test_qa.py`` finds its units 0.0 nm apart, holds the rule to
       5 nm with cases of 4 and 6 nm in x and in y, and compares one centroid
       with a hand sum of the finger positions. ``make qa`` passed on every
       leaf and on the abutted row in the ``.ci/run`` of commit b577eeb.
   * - C1
     - Tail units of W 1 um, L 0.5 um were in triode. At the slow corner VBN had
       to reach 0.79 V, the latch tail node sat at 0.24 V, and the latch gave
       145 uA and 310 mV, losing about 5 % of its swing per 10 mV of supply
       drop.
     - Serious (confirmed)
     - Mirror units of W 4 um, L 0.50 um, so a drive-1 tail is W 16 um. The
       re-run gave 170 uA, 366 mV and a 0.21 V tail node at the slow corner,
       and 188 uA and 367 mV at typical. ``upclat_buf_1`` has this tail.
     - The ``tail_node_mv`` and ``itail_ua`` rows of every stacked gate's bench.
       The buffer's bench measures ``itail_ua`` as well.
     - Run in the ``.ci/run`` of commit 6491a87 (extracted, VBN from
       ``upclat_bias_1``): the latch's tail node was 321 mV typical and
       204 mV slow against 180, its tail current 193 and 178 uA. The buffer
       drew 196 and 184 uA. The gates come later.
   * - C2
     - A wider, shorter tail (W 8 um, L 0.30 um) against a W 1 um, L 0.5 um
       diode is no mirror. It gave 417 uA and a 0.78 V swing at typical.
     - Serious
     - The option is dropped. The bias diode and every tail are built from one
       unit with the same finger width and length.
     - ``ratio_error_pct`` in the tail bench.
     - Run in the ``.ci/run`` of commit 6491a87: 5.0 % typical and 3.3 % slow
       against 6, with OUT at 0.60 V. The tail, diode and every tail unit are
       fingers of W 4 um, L 0.5 um, and ``bias_itail`` (a four-unit tail on
       the bias cell's VBN) read 210.0 uA, the same as the tail cell's
       ``iout_ua``.
   * - C3
     - A buffer's clock swings only 0.30 to 0.32 V at the slow corner, so the
       latch's off clock device still conducts and a W 4 um hold pair has a loop
       gain near 1.2. Against opposing data the latch flipped within 3 ns, and a
       div2, buffer, div2 chain stopped dividing at 250 MHz.
     - Serious (confirmed)
     - The hold pair is twice the data pair (W 8 um), which held against
       opposing data at a 0.30 V clock in the re-run. Every clock in a bench
       comes from ``upclat_buf_1``.
     - ``hold_mv`` in the latch bench, and the ``divides`` figure of a div2,
       buffer, div2 chain.
     - Run in the ``.ci/run`` of commit 6491a87, clock from ``upclat_buf_1``:
       the latch held 413 mV typical and 417 mV slow after 5 ns against
       opposing data (limit 250). The hold pair is now W 12 um with 2.2 kOhm
       loads (see S3). The divider is not built yet.
   * - C4
     - ``iout_low_ua`` of the tail cell was measured with OUT at 0.30 V
       (163 uA), while a latch tail sits at 0.21 to 0.24 V, where the cell gives
       138 to 146 uA.
     - Moderate
     - ``iout_low_ua`` is measured with OUT at 0.20 V, and ``tail_node_mv`` is
       bounded.
     - The tail bench.
     - Run in the ``.ci/run`` of commit 6491a87: ``iout_low_ua`` at
       OUT = 0.20 V read 173 uA typical and 168 uA slow against 150.
   * - V1
     - Slew thresholds at 20 and 80 % of a 400 mV swing put the lower one at
       0.760 V at 1.08 V, where the latch settles at 0.76 to 0.77 V, so the
       fall slew could not be measured and no slow Liberty could be written. At
       typical the slew read 47 to 58 % long and moved 7 % for 5 mV.
     - Serious
     - Thresholds follow from a 300 mV swing floor. Delay is measured at
       VDD - 0.15 V and slews at VDD - 0.06 V and VDD - 0.24 V. The floor is
       the ``swing_mv`` limit, and the characteriser fails when a settled output
       lies within 20 mV of a threshold.
     - A characteriser unit test on a waveform that stops short of a threshold,
       which must fail.
     - Built. ``tests/test_char.py`` holds a waveform that settles 10 mV short
       of a threshold, which fails, and one that clears it by 25 mV, which
       passes, at both edges and corners. In its runs the characteriser found
       the closest settled output 49 mV from a threshold (slow corner,
       latch). signoff's ``arcs`` passed 115 of 115 items on the Liberty of
       both corners.
   * - V2
     - xschem writes a ``** sch_path:`` line with the schematic's absolute path,
       so the committed CDL differs on any other clone and the ``rebuilt`` check
       fails.
     - Moderate
     - ``xschem/netlist.sh --cdl`` replaces the ``sch_path`` line with a header
       that marks the file as generated and names the command.
     - signoff's ``rebuilt`` check on a clean clone in another folder.
     - Fixed. The ``rebuilt`` check runs on the clean clone of every CI run.
   * - V3
     - The fault that removed the only contact of a tail node could not fail,
       because the PCell draws three contacts on every source or drain and the
       tail node has many. A node on a single contact would weaken the design,
       which is not allowed.
     - Moderate
     - The patch ``tests/faults/tail_node_contacts.patch`` removes every
       contact of the shared source regions that join the buffer's pair to its
       tail.
     - The fault entry ``tail_node_contacts`` in ``signoff/upclat.toml``, which
       signoff's ``faults`` check plants in a copy and which ``lvs`` must catch.
     - Run in the same ``.ci/run`` as T1. signoff's ``faults`` check planted the
       patch in a copy, and ``lvs`` caught it (6 transistors in the layout
       against 4 in the schematic, parallel ones counted as one).
   * - V4
     - About 750 delay-table transients and 3,200 constraint transients at
       0.78 s each take 26 minutes on 2 cores before parasitics, against
       15 minutes budgeted, and the macro run had no budget.
     - Moderate
     - Constraint tables are 3 by 3 with 6 bisection steps, the grid loops run
       inside one deck, the macro run has its own budget line, and the budget
       is measured at the first landing.
     - The stage timings printed by every CI run.
     - ``make test`` prints the elapsed time of each stage. The first landing,
       the ``.ci/run`` of commit df313fc (two cells), took 79 s on an 8-core
       machine. By hand, ngspice alone ran one slow-corner transient of the
       extracted buffer bench (3.1 ns, four buffers, steps of at most 0.5 ps,
       one thread) in 3.0 to 3.3 s over three runs, 0.3 s of it loading the
       models. The ``.ci/run`` of commit 9217057 on a clean clone with an
       empty HOME, with seven cells, the second extraction, the routed block
       and the characterisation, took 374 s on the same machine: install
       44 s, views 44 s, unit tests 28 s, kit LVS 32 s, klayout-pex 48 s,
       template DRC 23 s, routed block 13 s, characterisation 77 s, the
       slow-corner transient 6 s, ``signoff run`` 42 s and the spec on the
       second extraction 17 s. The characteriser's decks took 383 s of
       ngspice and 191 s when the run was held to two cores with
       ``taskset``, against the 12 minutes planned. The ``.ci/run`` of
       commit 22b6e8c held to two cores with ``taskset -c 0,1`` took 611 s
       against the 57 minutes planned: install 41 s, views 44 s, unit tests
       31 s, kit LVS 29 s, klayout-pex 52 s, template DRC 63 s, routed block
       14 s, characterisation 227 s, the slow-corner transient 6 s,
       ``signoff run`` 80 s and the spec on the second extraction 24 s.
       With twelve cells, the ``.ci/run`` of commit b80442b held to two cores
       took 2466 s against the 57 minutes planned: views 71 s, unit tests
       155 s, kit LVS 54 s, klayout-pex 151 s, template DRC 114 s, QA deck
       36 s, routed block 76 s, characterisation 937 s (over its 12 minutes,
       listed in ``signoff/pending``), ``signoff run`` 697 s and the spec on
       the second extraction 107 s. With thirteen leaves and the three
       macros, the ``.ci/run`` of commit 7fd63f2 on a clean clone held to two
       cores with ``taskset -c 0,1`` and started from ``env -i`` took 2622 s
       of the 60 minutes: views 61 s, unit tests 188 s, kit LVS 69 s,
       klayout-pex 162 s, template DRC 136 s, QA deck 48 s, routed block
       58 s, characterisation 596 s (within its 12 minutes now), ``signoff
       run`` 511 s, the spec on the second extraction 107 s, the macros'
       ``signoff run`` 556 s and ``make shuttle`` 65 s.
   * - B1
     - pdngen ran before placement and drew Metal2 straps over rows whose cells
       use Metal2. It makes vias only between its own shapes and the router
       skips special nets, so a Metal4 VBN strap never reached the cells'
       Metal3 bias tracks and VBN floated.
     - Serious
     - pdngen draws Metal3 followpins on the supply bands and Metal4 straps
       joined to them by Via3 only, with nothing on Metal2. VBN is an ordinary
       routed net, and each spacer's VBN pin is connected to it.
       ``upclat_spacer_1`` carries the VBN pin.
     - signoff's ``routed`` DRC and LVS.
     - Run by ``make test``: ``make block`` places and routes the block with
       every row cell, pdngen draws Metal3 followpins and Metal4 straps with
       Via3 only, and VBN is routed as an ordinary net. signoff's ``routed``
       passed 9 of 9 items (97 devices match, no DRC violation) in the run
       of commit ffb4637.
   * - B2
     - At about 82 ps per slice at typical, the /8 output reached the retiming
       latch (transparent while CK is high) 14 to 33 ps before it closed at a
       2 GHz input, and missed it at 2.15 GHz. Such windows recur at 6.4 and
       10.6 GHz (/8), 3.0 and 9.1 GHz (/4) and about 6 GHz (/2).
     - Serious
     - The retiming stage is a latch pair (``upclat_dff_1``) clocked by the
       input clock through its own ``upclat_buf_1``. Each chain states the
       input rate range that follows from
       N · (t_cq + t_buf) + t_setup < T_in at each corner.
     - The macro bench's sweep over that range at both corners.
     - Not built yet. The flip-flop, the tiler and the macro bench do not
       exist.

Second review
=============

A second review of the UPCLAT architecture found four cases that the planned
benches and models would pass although the design fails. The project adopts a
rule for each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 45 18

   * - ID
     - Case
     - Rule
     - Status
   * - S1
     - The macro bench checks only that the output divides. A retiming
       flip-flop that misses setup still gives a divided output, a cycle late or
       after a slow clock-to-Q, and the bench passes it.
     - Every output edge of the macro bench, rising and falling, must follow
       its intended input edge at every swept rate and corner, with the
       retiming flip-flop's clock-to-Q within a stated margin of its value with
       ample setup.
     - Held, and fixed. ``benches/clkdiv.py`` judges every output edge of
       each macro, rising and falling, against the rising CK edge that should
       cause it, one latency later (measured at 1 GHz and under half a period
       there, every lag within a quarter of an input period of it), at 1 GHz,
       the stated rate and 0.25 GHz above it, from both start states and for
       a sine. ``tests/test_clkdiv.py`` fails stand-in waveforms with one edge
       after the wrong input edge and with one edge missing, and the planted
       fault ``retime_clock_inverted`` (the retiming slice on CKN for CK)
       gives ``divides`` 0. In the macro sign-off run of the figures commit
       (``doc/cells/macro_figures.csv``) ``divides`` is 1 for all three
       macros at both corners.
   * - S2
     - The delay rows of a two-input gate can be measured on its fast input
       alone, so a gate whose slower input or another sensitising state is over
       the limit still passes.
     - A gate's ``delay_ps`` is the greatest over every input, output edge and
       sensitising state, and ``swing_mv`` and ``tail_node_mv`` the least over
       the same set.
     - Held, and fixed. ``benches/and2.sp``, ``xor2.sp`` and ``mux2.sp`` turn
       every input over in both directions in every state of the others, and
       ``benches/gates.py`` takes the greatest delay and the least swing and
       tail node over the sensitising cases, naming the case. A sensitising
       case that does not switch, or a non-sensitising case that does, voids
       every figure.
       ``tests/test_gates.py`` holds the selection with unequal values in both
       orders and with such cases. In each gate the lower input gives the
       figure (for example 80.63 ps for the MUX2's S at the slow corner against
       57.57 ps for its A), so a bench of the upper inputs alone would have
       read 23 ps less. The three ``delay_ps`` rows miss their 50 ps
       limit and stay in ``signoff/pending`` with three attempts each.
   * - S3
     - The hold row reads the stored difference after 5 ns, which a latch whose
       hold loop gain is below 2 can still meet. Such a latch has no margin for
       a weaker clock or for device offset.
     - The latch bench measures the hold pair's small-signal loop gain at
       balance on the extracted cell, with the clock level from
       ``upclat_buf_1``, and fails below 2 at the slow corner.
     - Held, and fixed. The bench forces a holding latch's outputs about the
       common mode and compares their differential conductance with the
       same with the tail off, which gives (gm − gds) R. The planned sizes
       (W 8 um hold pair, 1.94 kOhm loads) read 1.79 at the slow corner, and
       gm, gds and R from the operating point gave the same 1.79. A W 12 um
       hold pair with 2.2 kOhm loads reads 2.33 slow and 2.48 typical in the
       ``.ci/run`` of commit 6491a87, and the operating point gives
       (gm − gds) R = 2.33 and gm (R ‖ ro) = 2.10. The row
       ``latch_loop_gain`` in ``signoff/upclat.toml`` holds it. The latch's
       clock-to-Q grew to 133 ps typical and 149 ps slow, which misses its
       55 ps limit (listed in ``signoff/pending``).
   * - S4
     - The divider's Verilog model feeds QN back to D from an unknown state, so
       it stays at X and no logic test of a divider chain can show a division.
     - ``upclat.verilog`` starts the divider's state at a known value,
       selectable as 0 or 1, and a Verilog test checks that two dividers in a
       chain divide by four from either start.
     - Held, and fixed. ``upclat.verilog`` gives a cell whose next state
       follows its own state a ``START`` parameter (0 or 1), and
       ``tests/test_verilog.py`` runs two dividers in a chain with Icarus
       Verilog and sees them divide by four from either start. The model of
       ``upclat_div2_1`` is generated from its Liberty, whose power-up state is
       the configuration's ``start`` (Q low). signoff's ``logic`` check passed
       it at both corners in the ``.ci/run`` of commit b577eeb,
       and the ``div2`` bench's chain of two extracted dividers divides 3 GHz
       by four from each of the four start states.

Review of the revised plan
==========================

The plan was reviewed again after the central cells were built, for failures
in ordinary operation and at limits and mode changes of the sequential core.
The reviewer's cases were simulated at the slow corner on the extracted latch,
buffer and bias cells.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 22 22 14

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With no input clock both clock pins sit at one level, each latch keeps
       a hold loop gain above 1, and the two latches of a divider form a ring
       oscillator (942 MHz with the buffer's inputs at VDD − 0.18 V, 752 MHz
       with the macro's pins at VDD).
     - Serious
     - The macro gets one input stage with a defined idle state, and the
       divider's datasheet states its ``self_osc_ghz``.
     - The macro bench holds the pins at VDD and at the common mode for 20 ns
       each and fails on any output edge after 2 ns, at both corners. The
       ``div2`` bench prints ``self_osc_ghz``.
     - Held, and fixed. The ``div2`` bench prints ``self_osc_ghz`` (1.18 GHz
       typical and 1.07 GHz slow). The macros take their clock through
       ``upclat_rx_1`` (M1), and each macro bench stops a running clock in
       each phase and from each start state, holds both pins at VDD and then
       at the common mode for 20 ns each, and counts OUT's edges from 2 ns
       after the stop. With one buffer in the retiming clock path the
       flip-flop's master lost its state at the slow corner (2 to 4 edges);
       with the second retiming buffer now drawn, the macro sign-off run of
       the figures commit gives 0 idle edges for all three macros at both
       corners.
   * - R2
     - The timing formula gives 3.88 GHz for the /2 chain at the slow corner,
       above the 3.5 GHz at which two latches as a divider already fail.
     - Serious
     - Each chain's upper rate is the least of the formula, the divider's
       ``max_toggle_ghz`` and the flip-flop's toggle rate, less a stated
       margin.
     - The slow-corner macro sweep includes the stated top rate, and a unit
       test of the rate calculation takes the least of unequal limits in both
       orders.
     - Held, and fixed. ``python -m upclat.rates`` writes ``macro/rates.csv``
       from the committed Liberty and leaf figures: the least of the setup
       rate, the divider's and the receiver's toggle rates and the
       flip-flop's clock rate, less 10 %, rounded down to 0.05 GHz.
       ``tests/test_rates.py`` takes the least of four unequal terms in every
       order that puts each one last and fails on a missing term. The stated
       /2 rate is 3.15 GHz typical and 2.70 GHz slow, limited by the
       divider's toggle rate, below the 3.88 GHz of the formula alone.
   * - R3
     - The set-up accepted only a Python 3.12 found under pyenv, so it could
       not run on a fresh Debian 13 machine, and only ``.ci/run`` created the
       package's environment.
     - Moderate
     - ``make test`` creates both Python environments. Each takes the first
       interpreter on ``PATH`` that meets its need (3.11 with KLayout's module
       for the package, 3.12 for klayout-pex), or the one named, and refuses
       any other with the reason.
     - ``tests/test_setup.py`` runs the interpreter finder and the Makefile's
       refusals on stand-in interpreters (3.11 refused for klayout-pex,
       3.12 taken, a missing one and one without KLayout's module refused).
       ``make`` and ``make test`` in a fresh clone with no pyenv on ``PATH``
       and an empty HOME. ``.ci/run`` on a clean clone from an environment
       that holds only ``PATH``, ``PDK_ROOT`` and an empty HOME:
       ``c=$(mktemp -d)/c && git clone . $c && cd $c && env -i PATH="$PATH"
       PDK_ROOT="$PDK_ROOT" HOME="$(mktemp -d)" bash .ci/run``.
     - Run on commit b1fbe85 in a fresh clone with no ``build/``, ``PATH``
       holding only the system folders (no pyenv), ``PYENV_ROOT`` unset and
       HOME an empty folder: ``make`` exited 0, and ``make test`` exited 0
       after 439 unit tests passed and the signoff run ended in SIGNOFF OPEN
       (12 passed, open: spec). Both environments came from the system's
       Python 3.13. The lock check was not applicable there, because no
       ``shared/`` lies beside that clone. The ``.ci/run`` of commit f1c3b4c
       on a clean clone, started with ``env -i`` and only ``PATH``,
       ``PDK_ROOT`` and an empty HOME, passed in 813 s on eight cores. Its
       shell set no ``PYTHONDONTWRITEBYTECODE``, and the generator's test
       ``test_output_folder_as_tmpdir_keeps_only_the_layout`` passed with the
       variable unset and set; the same test fails on the generator of
       d46ac8b with the variable unset.
   * - R4
     - The loop-gain measurement forces a latch's outputs, which for the
       master are internal, so a divider whose master hold pair is W 4 um
       passes every planned row and flips when its clock stops high.
     - Moderate
     - The ``dff`` and ``div2`` benches stop the clock high and then low, at
       the buffer's clock level and at a 0.30 V swing, and print each latch's
       stored difference from the ports.
     - The planted fault ``weak_master`` narrows the divider's master hold
       pair to W 4 um in the schematic and the CDL (the layout follows), and
       must fail the ``div2`` bench's row ``div2_hold_master``.
       ``tests/test_divider.py`` feeds the judge waveforms that hold, that flip
       inside a stop and that are missing or cut off.
     - Held, and fixed. In the same run as R1 the masters hold 428 mV
       (``dff``) and 428 mV (``div2``) and the slaves 360 mV at the slow
       corner, the lesser of the buffer's clock and the 0.30 V swing, and
       signoff's ``faults`` check passed 8 of 8, with ``weak_master`` caught:
       at the slow corner its divider flips while the 0.30 V clock is stopped, so no hold
       figure is printed and the row fails.

Review of the macro, datasheet and release-4 plan
=================================================

Before the macro was built, the plan gained the datasheets with mid-swing
delay thresholds, the macro's receiver, slices, rate rule, configuration,
benches and ``make shuttle``, the two-level gates' remedy and the release-4
cells. One reviewer worked cases through the changed parts at the slow
corner on schematic netlists with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 22 22 14

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The receiver as first planned, a cross-coupled pair on one mirror
       unit, held nothing at the slow corner, and a divider still ran by
       itself with a static clock difference of 150 mV.
     - Serious
     - The receiver ``upclat_rx_1`` keeps one sign of output difference in
       both idle cases with an offset pair whose second gate sits on a
       reference below VDD, and two buffers follow it on every path to a
       clock pin.
     - The ``rx`` bench's ``hold_mv`` row (``rx_hold``, at least 50 mV of
       one sign), the macros' idle rows, and the planted fault
       ``rx_no_idle_pair``, which removes the second pair in schematic and
       layout and must fail ``rx_hold``.
     - Held, and fixed; the macros' idle rows are met (R1). A schematic sweep (``python -m upclat.rx_sweep``,
       ``doc/reports/receiver.md``) found the offset pair's high output 35 to
       88 mV below VDD at the slow corner, outside the levels of a 1, so
       ``upclat_rx_1`` holds its sign with a skewed pair instead (W 12 um on
       A against W 4 um on AN, on a tail of its own). In the signoff run on a
       clean clone of commit 4fc8418 it held 94.9 mV typical and 97.0 mV slow
       (``rx_hold``), with no idle edge, a 430.6 and 433.1 mV swing and a
       toggle rate of 4.0 and 3.5 GHz, and ``faults`` passed 9 of 9 with
       ``rx_no_idle_pair`` caught by ``rx_hold``. After two extracted buffers
       the held difference is 285 mV typical and 255 mV slow (the receiver
       report). The balancing load on AN, drawn since, keeps the hold and the
       swing and lowers the toggle rate to 3.5 and 3.25 GHz (the receiver
       report, ``signoff sim``).
   * - M2
     - Idle cases that start balanced at time zero sit on the metastable
       point and measure only the simulator's noise.
     - Serious
     - Each idle case starts from a running clock stopped in each phase,
       counts output edges from 2 ns after the stop, and then moves both
       pins from VDD to the common mode together.
     - The ``rx`` bench's and the ``clkdivN`` benches' stopped-clock cases,
       with a test of the idle-edge count on stand-in waveforms.
     - Held, and fixed. The ``rx`` bench stops a running clock once in
       each phase, holds both inputs at VDD and then at the common mode for
       20 ns each, and counts edges from 2 ns after the stop;
       ``tests/test_rx.py`` holds the count to stand-in waveforms with a
       crossing just after and just before 2 ns, and fails a garbled one. The
       macro benches start their idle cases the same way from a running clock,
       from each start state (R1).
   * - M3
     - With rates listed up to the first failure, the rate figure named the
       failing rate, and the stated rate was never simulated.
     - Serious
     - ``max_rate_ghz`` is the highest listed rate at which that rate and
       every lower one divide, each corner's stated rate is on its list, and
       the receiver's toggle rate is a fourth term of the rate rule.
     - A unit test of the rate picker on a list that fails at its last point
       and on unequal corners in both orders, and the project test that the
       stated rate is at most ``max_rate_ghz``.
     - Held, and fixed. ``benches/clkdiv.py`` runs 1 GHz, the corner's stated
       rate and 0.25 GHz above it, and ``max_rate_ghz`` is the highest of
       them at which that rate and every lower one divide;
       ``tests/test_clkdiv.py`` holds the picker to a list that fails at its
       last point, and the ``make test`` stage "stated rates against the
       macro run" holds each stated rate at or below ``max_rate_ghz``. The
       leaves' toggle and clock searches report the highest rate below the
       first failure, held by ``tests/test_benches.py`` with stand-in outputs
       of 301 and 299 mV.
   * - M4
     - The macro benches as first planned took 200 s for one start state
       and one waveform of a schematic ``clkdiv8`` at the slow corner, far
       over the macro stage's budget.
     - Serious
     - Each corner runs 1 GHz, the stated rate and 0.25 GHz above it from
       both starts, for three output periods after settling, and the sine at
       the stated rate alone; the budget is rebuilt from measured stage
       times.
     - CI's stage timer on eight and on two cores, and the timing of one
       extracted ``clkdiv8`` run at the slow corner.
     - Run. One extracted ``clkdiv8`` run at the slow corner (1 GHz,
       29.6 ns) takes 12.7 to 13.7 s on one core, and its whole bench, eleven
       runs two at a time, about 80 s. In the ``.ci/run`` of commit 949969f
       on a clean clone with eight cores the macros' sign-off run took 139 s
       and ``make shuttle`` 31 s, 170 s against the plan's 6 minutes for the
       two. The run was not repeated on two cores.
   * - M5
     - Liberty holds one set of threshold attributes, which OpenSTA reads as
       shares of VDD, while signoff reads input thresholds as shares of the
       input swing.
     - Medium
     - Each corner's file writes the thresholds in signoff's reading (the
       delay threshold at VDD − 0.20 V is 45.9 % of the input swing and
       83.3 % or 81.5 % of VDD for outputs), and the README states that
       OpenSTA's figures are a reading of the tables.
     - ``tests/test_char.py::test_written_library_under_signoffs_reading``
       reads each committed Liberty file with ``liberty-parser`` under
       signoff's reading and finds VDD − 0.20 V, VDD − 0.24 V and
       VDD − 0.06 V within 1 mV at each corner, and signoff's ``liberty``
       and ``arcs`` checks at both corners.
     - Held, and fixed. In the signoff run of commit b9bfc37 (the datasheet
       figures' run) ``liberty`` passed 98 of 98 and ``arcs`` 493 of 493 on
       the mid-swing thresholds, and the test passed on the committed files.
       ``tests/test_char.py::test_latch_clock_to_q_against_its_bench`` reads
       the latch's CK to Q from its Liberty at the bench's clock transition
       and load: 133.2 ps against the bench's 136.2 ps typical and 145.0 ps
       against 152.4 ps slow.
   * - M6
     - Macro pages and port tables gave no clock, load or IREF for their
       figures.
     - Medium
     - Port rows of pages and README name them.
     - ``tests/test_datasheet.py`` reads the rows and the ``upclat_clkdiv2``
       note.
     - Fixed; ``make macro-datasheets`` rebuilt the pages.
