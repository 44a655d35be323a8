# Central cells after extraction

The buffer, the latch, the tail current cell and the bias mirror are judged
after extraction by the benches in `benches/`, at the typical corner
(tt, 1.20 V, 25 C) and the slow corner (ss, 1.08 V, 125 C, resistors and
capacitors wcs). Every bench takes VBN from `upclat_bias_1` fed with 50 uA,
and every input and clock comes from a `upclat_buf_1`.

Each figure below comes from the `.ci/run` of commit e2a403a on a clean clone
with an empty HOME. The Magic column is its `signoff run
signoff/upclat.toml`, which simulates signoff's own extraction. The
klayout-pex column is its `signoff run signoff/upclat.toml -D variant=-kpex -D
extracted=build/kpex/{cell}.spice --only spec`, which runs the same benches
on klayout-pex's 2.5D netlists. Both extractions give capacitances only.

| Figure | Limit | Corner | Magic | klayout-pex |
|---|---|---|---|---|
| `buf.swing_mv` | 300 to 500 | typical | 381.1 | 383.6 |
| | | slow | 389.1 | 391.5 |
| `buf.delay_ps` | at most 45 | typical | 35.0 | 36.1 |
| | | slow | 38.8 | 39.7 |
| `buf.itail_ua` | 170 to 230 | typical | 196.4 | 196.5 |
| | | slow | 183.8 | 183.8 |
| `latch.swing_mv` | 300 to 500 | typical | 404.9 | 405.4 |
| | | slow | 402.7 | 403.7 |
| `latch.clk_q_ps` | at most 55 | typical | 133.2 | 126.2 |
| | | slow | 149.0 | 139.8 |
| `latch.itail_ua` | 150 to 230 | typical | 192.8 | 192.8 |
| | | slow | 178.4 | 178.4 |
| `latch.tail_node_mv` | at least 180 | typical | 320.9 | 319.8 |
| | | slow | 204.3 | 203.3 |
| `latch.hold_mv` | at least 250 | typical | 412.5 | 412.5 |
| | | slow | 417.4 | 417.4 |
| `latch.loop_gain` | at least 2 | typical | 2.48 | 2.48 |
| | | slow | 2.33 | 2.33 |
| `tail.iout_ua` | 180 to 230 | typical | 210.0 | 210.0 |
| | | slow | 206.6 | 206.6 |
| `tail.iout_low_ua` | at least 150 | typical | 173.1 | 173.1 |
| | | slow | 167.8 | 167.8 |
| `tail.ratio_error_pct` | at most 6 | typical | 5.02 | 5.02 |
| | | slow | 3.29 | 3.29 |
| `bias.vbn_mv` | 400 to 650 | typical | 467.9 | 467.9 |
| | | slow | 498.5 | 498.5 |
| `bias.itail_ua` | 180 to 230 | typical | 210.0 | 210.0 |
| | | slow | 206.5 | 206.5 |

Every row is met on both extractions but the latch's clock-to-Q, which is
listed in `signoff/pending` with its three attempts. The DC figures agree to
the last digit, as they should with capacitances only. The delays differ by 3
to 6 %, and klayout-pex finds 24 % less wiring capacitance on the buffer
(16.9 fF against 22.2 fF), so its delays are the shorter ones. The buffer's
delay agrees between the two extractions within 3 %, which is the second
simulation that its delay measurement is held to.

## Checks on the measurements

The buffer's swing was compared with the tail current times the load. In the
run of `tests/test_benches.py` the bench gave 383.7 mV at typical against
196.6 uA times 1938 Ohm, 381.2 mV, and the test holds the two within 5 %.

The latch's loop gain was compared with the hand calculation from the
operating point of the schematic netlist at the slow corner: gm 1.057 mS,
gds 0.088 mS and a load of 2403 Ohm give (gm − gds) R = 2.33, the figure
that the bench measures. The textbook gain gm (R ‖ ro) is lower, 2.10, and
also above 2.

The tail cell's `iout_ua` and the bias mirror's `itail_ua` are two different
circuits on the same unit device and read the same 210.0 uA.

## The kit's flip-flop for comparison

`benches/kit_div2.sp` runs the kit's `sg13g2_dfrbp_1` as a divide-by-2 in the
same run. Its rows are stretch rows, printed but not gating.

| Figure | typical | slow |
|---|---|---|
| `kit_div2.max_toggle_ghz` | 3.0 | 1.5 |
| `kit_div2.power_uw` at 1 GHz | 58.7 | 47.1 |

A CML gate draws its tail current whatever its rate, about 0.2 mA from 1.2 V,
or 240 uW for each buffer or latch, so a CML divide-by-2 of two latches and
its clock buffer would draw about 0.7 mW. That is worth paying only where it
divides above the 1.5 GHz at which the kit's flip-flop stops at the slow
corner; the CML divider is not built yet.
