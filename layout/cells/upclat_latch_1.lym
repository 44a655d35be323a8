<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_latch_1 layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_latch_1 layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair cell].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

WIDTH = 26.40

# Columns from left to right
VBN_X = 0.72
TAIL_X, TAIL_Y = 1.20, 2.54
CK_X = 5.52
PAIR_Y = 4.04
CLOCK_X = 5.84
CKN_X = 9.84
D_X = 10.32
DATA_X = 10.64
DN_X = 14.64
QN_X = 15.12
HOLD_X = 15.44
Q_X = 23.28
LOADS = { "RR1" => 24.24, "RR2" => 25.68 }
LOAD_JOG = 24.96

# Rows of horizontal wiring
TAIL_BUS = 2.23
QN_BUS, Q_BUS = 2.67, 3.13
BELOW_ROW, ABOVE_ROW = 3.73, 6.35
DP_BUS, HP_BUS = 7.03, 7.53
VBN_ROW = 6.85
LOW_VIA, HIGH_VIA, TAIL_SOURCE_VIA = 4.40, 5.70, 2.80
BUS_HALF = 0.13
RAIL_JOG = 1.05

tail = clock = data = hold = nil
bodies = {}
Upclat.build("upclat_latch_1") do |d, step|
  if step == :arrange
    tail = d.finger_row((0...4).map { |k| ["MM7", k] }, TAIL_X, TAIL_Y)
    clock = d.abba_pair("MM5", "MM6", ["MM12", "MM13"], CLOCK_X, PAIR_Y)
    data = d.abba_pair("MM1", "MM2", ["MM8", "MM9"], DATA_X, PAIR_Y)
    hold = d.abba_pair("MM4", "MM3", ["MM10", "MM11"], HOLD_X, PAIR_Y)
    bodies["RR1"] = d.place_resistor("RR1", LOADS["RR1"], QN_BUS + Upclat::RESISTOR_HEAD)
    bodies["RR2"] = d.place_resistor("RR2", LOADS["RR2"], QN_BUS + Upclat::RESISTOR_HEAD)
    next
  end

  d.draw_template(WIDTH)
  vdd_y = d.template["rails"]["VDD"]["y"]
  rings = d.template["rings"]["bands"]
  upper_sub = rings.find { |band| band["name"] == "inner_upper" }["metal1"].sum / 2
  lower_sub = rings.find { |band| band["name"] == "inner_lower" }["metal1"].sum / 2

  # Join a pair column to a bus over Metal2
  strap = lambda do |x, from, to|
    d.via1(x, from)
    d.metal2_strap(x, from, to)
    d.via1(x, to, vertical: false)
  end

  # Draw a horizontal Metal1 bus
  bus = lambda do |left, right, y|
    d.box("Metal1", left, y - BUS_HALF, right, y + BUS_HALF)
  end

  # Drop tail sources to VSS
  tail.columns.each_with_index.select { |_, k| k.even? }.each do |x, _|
    d.via1(x, TAIL_SOURCE_VIA)
    d.rail_drop(x, TAIL_SOURCE_VIA, "VSS", RAIL_JOG)
  end

  # Join tail drains and clock pair sources
  tail.columns.each_with_index.select { |_, k| k.odd? }.each do |x, _|
    d.box("Metal1", x - 0.08, TAIL_BUS - BUS_HALF, x + 0.08, tail.bottom)
  end
  clock_sources = [clock.columns[2], clock.columns[4]]
  bus.call(tail.columns[1] - 0.08, clock_sources.last + 0.145, TAIL_BUS)
  clock_sources.each { |x| strap.call(x, LOW_VIA, TAIL_BUS) }

  # Tie tail gates to the bias track
  half_length = tail.length / 2
  d.box("GatPoly", tail.gates.first - half_length, VBN_ROW - 0.15, tail.gates.last + half_length, VBN_ROW + 0.15)
  tail.gates.each { |x| d.poly_contact(x, VBN_ROW) }
  bus.call(VBN_X - 0.145, tail.gates.last + 0.13, VBN_ROW)
  d.via1(VBN_X, VBN_ROW, vertical: false)
  bias_y = d.template["bias_track"]["y"]
  d.metal2_strap(VBN_X, bias_y, VBN_ROW)
  d.via2(VBN_X, bias_y)

  # Contact a pair's gates in the rows below and above its Activ
  gate_rows = lambda do |pair, below, above|
    below.each { |k| d.poly_contact(pair.gates[k], BELOW_ROW) }
    above.each { |k| d.poly_contact(pair.gates[k], ABOVE_ROW) }
  end

  # Wire the clock pair: CK below to the left, CKN above to the right
  gate_rows.call(clock, [1, 4, 5], [0, 2, 3])
  bus.call(CK_X - 0.145, clock.gates[4] + 0.13, BELOW_ROW)
  d.via1(CK_X, BELOW_ROW, vertical: false)
  d.signal_pin("CK", CK_X, 2.50, 4.00)
  bus.call(clock.gates[2] - 0.13, CKN_X + 0.145, ABOVE_ROW)
  d.via1(CKN_X, ABOVE_ROW, vertical: false)
  d.signal_pin("CKN", CKN_X, 4.90, ABOVE_ROW + 0.145)

  # Tie the clock pair's dummies to the VSUB bands over Metal1
  left, right = clock.columns.first, clock.columns.last
  bus.call(left - 0.08, clock.gates.first + 0.13, ABOVE_ROW)
  d.box("Metal1", left - 0.08, clock.top, left + 0.08, upper_sub)
  bus.call(clock.gates.last - 0.13, right + 0.08, BELOW_ROW)
  d.box("Metal1", right - 0.08, lower_sub, right + 0.08, clock.bottom)

  # Lift clock drains to the DP and HP buses
  [clock.columns[1], clock.columns[5]].each { |x| strap.call(x, HIGH_VIA, DP_BUS) }
  strap.call(clock.columns[3], HIGH_VIA, HP_BUS)
  data_sources = [data.columns[2], data.columns[4]]
  hold_sources = [2, 4, 6, 8, 10, 12].map { |k| hold.columns[k] }
  bus.call(clock.columns[1] - 0.145, data_sources.last + 0.145, DP_BUS)
  bus.call(clock.columns[3] - 0.145, hold_sources.last + 0.145, HP_BUS)

  # Tie a pair's dummies to the VSUB bands over Metal2
  dummy_ties = lambda do |pair|
    first, last = pair.columns.first, pair.columns.last
    d.box("Metal1", first - 0.145, ABOVE_ROW - BUS_HALF, pair.gates.first + 0.13, ABOVE_ROW + BUS_HALF)
    d.box("Metal1", first - 0.08, pair.top, first + 0.08, ABOVE_ROW)
    d.via1(first, ABOVE_ROW, vertical: false)
    d.metal2_strap(first, ABOVE_ROW, upper_sub)
    d.via1(first, upper_sub, vertical: false)
    d.box("Metal1", pair.gates.last - 0.13, BELOW_ROW - BUS_HALF, last + 0.145, BELOW_ROW + BUS_HALF)
    d.box("Metal1", last - 0.08, BELOW_ROW, last + 0.08, pair.bottom)
    d.via1(last, BELOW_ROW, vertical: false)
    d.metal2_strap(last, lower_sub, BELOW_ROW)
    d.via1(last, lower_sub, vertical: false)
  end

  # Wire the data pair: D below to the left, DN above to the right
  gate_rows.call(data, [1, 4, 5], [0, 2, 3])
  bus.call(D_X - 0.145, data.gates[4] + 0.13, BELOW_ROW)
  d.via1(D_X, BELOW_ROW, vertical: false)
  d.signal_pin("D", D_X, 2.50, 4.00)
  bus.call(data.gates[2] - 0.13, DN_X + 0.145, ABOVE_ROW)
  d.via1(DN_X, ABOVE_ROW, vertical: false)
  d.signal_pin("DN", DN_X, 4.90, ABOVE_ROW + 0.145)
  dummy_ties.call(data)
  data_sources.each { |x| strap.call(x, HIGH_VIA, DP_BUS) }
  [data.columns[1], data.columns[5]].each { |x| strap.call(x, LOW_VIA, QN_BUS) }
  strap.call(data.columns[3], LOW_VIA, Q_BUS)

  # Wire the hold pair: QN gates below to the QN pin, Q gates above to the Q pin
  gate_rows.call(hold, [1, 4, 5, 8, 9, 12, 13], [0, 2, 3, 6, 7, 10, 11])
  bus.call(QN_X - 0.145, hold.gates[12] + 0.13, BELOW_ROW)
  d.via1(QN_X, BELOW_ROW, vertical: false)
  d.via1(QN_X, QN_BUS, vertical: false)
  d.signal_pin("QN", QN_X, QN_BUS - 0.145, BELOW_ROW + 0.145)
  bus.call(hold.gates[2] - 0.13, Q_X + 0.145, ABOVE_ROW)
  d.via1(Q_X, ABOVE_ROW, vertical: false)
  d.via1(Q_X, Q_BUS, vertical: false)
  d.signal_pin("Q", Q_X, Q_BUS - 0.145, ABOVE_ROW + 0.145)
  dummy_ties.call(hold)
  hold_sources.each { |x| strap.call(x, HIGH_VIA, HP_BUS) }
  [1, 5, 9, 13].each { |k| strap.call(hold.columns[k], LOW_VIA, Q_BUS) }
  [3, 7, 11].each { |k| strap.call(hold.columns[k], LOW_VIA, QN_BUS) }

  # Run the output buses into the loads' lower heads, Q stepping down past RR1
  bus.call(data.columns[1] - 0.145, bodies["RR1"].center.x, QN_BUS)
  bus.call(data.columns[3] - 0.145, LOAD_JOG + BUS_HALF, Q_BUS)
  d.box("Metal1", LOAD_JOG - BUS_HALF, QN_BUS - BUS_HALF, LOAD_JOG + BUS_HALF, Q_BUS + BUS_HALF)
  bus.call(LOAD_JOG - BUS_HALF, bodies["RR2"].center.x, QN_BUS)

  # Feed the loads' upper heads from VDD
  bodies.each_value do |body|
    upper = body.top + Upclat::RESISTOR_HEAD
    d.via1(body.center.x, upper)
    d.rail_drop(body.center.x, upper, "VDD", vdd_y - RAIL_JOG)
  end
end
]]></text>
</klayout-macro>
