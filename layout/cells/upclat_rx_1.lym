<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_rx_1 layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_rx_1 layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair cell latch].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

WIDTH = 23.52

# Columns from left to right
VBN_X = 0.72
TAIL_X, TAIL_Y = 1.20, 2.54
AN_X = 8.88
MAIN_X = 9.20
A_X = 13.20
SKEW_X = 13.52
AN_LINK_X = 19.44
YN_X, Y_X = 19.92, 20.40
LOADS = { "RR1" => 21.36, "RR2" => 22.80 }
LOAD_JOG = 22.08
PAIR_Y = 4.04
BALANCE_X, BALANCE_Y = 19.75, 5.75
BALANCE_FEED_X = 18.24

# Rows of horizontal wiring
YN_BUS, Y_BUS = 2.67, 3.13
BELOW_ROW, ABOVE_ROW = 3.73, 6.35
VBN_ROW = 6.85
AN_LINK = 6.90
TAIL_BUS, SKEW_TAIL_BUS = 7.40, 7.90
BALANCE_TAIL_ROW = 5.57
GATE_OFFSET, AN_VIA_OFFSET = 0.31, 0.245
LOW_VIA, HIGH_VIA, TAIL_SOURCE_VIA, TAIL_DRAIN_VIA = 4.40, 5.70, 2.80, 6.10
BUS_HALF = 0.13
RAIL_JOG = 1.05

# Tail fingers T T S S S S T T: the main tail's drains on columns 1 and 7, the skewed pair's tail on 3 and 5
TAIL_FINGERS = [["MM5", 0], ["MM5", 1], ["MM6", 0], ["MM6", 1], ["MM6", 2], ["MM6", 3], ["MM5", 2], ["MM5", 3]]

tail = main = skew = balance = nil
bodies = {}
Upclat.build("upclat_rx_1") do |d, step|
  if step == :arrange
    tail = d.finger_row(TAIL_FINGERS, TAIL_X, TAIL_Y)
    main = d.abba_pair("MM2", "MM1", ["MM7", "MM8"], MAIN_X, PAIR_Y)

    # Place the skewed pair as D A A A B B A A A D, so that both halves share one centroid
    skew = d.finger_row([["MM9", 0]] + (0..2).map { |k| ["MM3", k] } + [["MM4", 0], ["MM4", 1]] +
                        (3..5).map { |k| ["MM3", k] } + [["MM10", 0]], SKEW_X, PAIR_Y)

    # Place the balancing load on AN above the loads, between its edge dummies
    balance = d.finger_row([["MM12", 0]] + (0..3).map { |k| ["MM11", k] } + [["MM13", 0]], BALANCE_X, BALANCE_Y)
    LOADS.each { |name, x| bodies[name] = d.place_resistor(name, x, YN_BUS + Upclat::RESISTOR_HEAD) }
    next
  end

  d.draw_template(WIDTH)
  vdd_y = d.template["rails"]["VDD"]["y"]
  rings = d.template["rings"]["bands"]
  upper_sub = rings.find { |band| band["name"] == "inner_upper" }["metal1"].sum / 2
  lower_sub = rings.find { |band| band["name"] == "inner_lower" }["metal1"].sum / 2
  bus = lambda { |left, right, y| d.box("Metal1", left, y - BUS_HALF, right, y + BUS_HALF) }
  strap = lambda do |x, from, to|
    d.via1(x, from)
    d.metal2_strap(x, from, to)
    d.via1(x, to, vertical: false)
  end

  # Tie a pair's dummies to the VSUB bands over Metal2, the first above and the last below
  dummy_ties = lambda do |row|
    first, last = row.columns.first, row.columns.last
    bus.call(first - 0.145, row.gates.first + 0.13, ABOVE_ROW)
    d.box("Metal1", first - 0.08, row.top, first + 0.08, ABOVE_ROW)
    d.via1(first, ABOVE_ROW, vertical: false)
    d.metal2_strap(first, ABOVE_ROW, upper_sub)
    d.via1(first, upper_sub, vertical: false)
    bus.call(row.gates.last - 0.13, last + 0.145, BELOW_ROW)
    d.box("Metal1", last - 0.08, BELOW_ROW, last + 0.08, row.bottom)
    d.via1(last, BELOW_ROW, vertical: false)
    d.metal2_strap(last, lower_sub, BELOW_ROW)
    d.via1(last, lower_sub, vertical: false)
  end

  # Drop tail sources to VSS
  tail.columns.each_with_index.select { |_, k| k.even? }.each do |x, _|
    d.via1(x, TAIL_SOURCE_VIA)
    d.rail_drop(x, TAIL_SOURCE_VIA, "VSS", RAIL_JOG)
  end

  # Tie tail gates to the bias track
  half_length = tail.length / 2
  d.box("GatPoly", tail.gates.first - half_length, VBN_ROW - 0.15, tail.gates.last + half_length, VBN_ROW + 0.15)
  tail.gates.each { |x| d.poly_contact(x, VBN_ROW) }
  bus.call(VBN_X - 0.145, tail.gates.last + 0.13, VBN_ROW)
  d.via1(VBN_X, VBN_ROW, vertical: false)
  bias_y = d.template["bias_track"]["y"]
  d.metal2_strap(VBN_X, bias_y, VBN_ROW)
  d.via2(VBN_X, bias_y)

  # Join the main tail's drains and the main pair's sources over the pairs
  main_roles = Upclat.pair_roles(main)
  main_sources = main_roles.sources.map { |k| main.columns[k] }
  [1, 7].each { |k| strap.call(tail.columns[k], TAIL_DRAIN_VIA, TAIL_BUS) }
  main_sources.each { |x| strap.call(x, HIGH_VIA, TAIL_BUS) }
  bus.call(tail.columns[1] - 0.145, main_sources.last + 0.145, TAIL_BUS)

  # Lift the skewed pair's tail drains over the pairs
  [3, 5].each { |k| strap.call(tail.columns[k], TAIL_DRAIN_VIA, SKEW_TAIL_BUS) }
  bus.call(tail.columns[3] - 0.145, tail.columns[5] + 0.145, SKEW_TAIL_BUS)

  # Wire the main pair: AN below to the left, A above to the right
  main_roles.below.each { |k| d.poly_contact(main.gates[k], BELOW_ROW) }
  main_roles.above.each { |k| d.poly_contact(main.gates[k], ABOVE_ROW) }
  bus.call(AN_X - 0.145, main.gates[main_roles.last_a] + 0.13, BELOW_ROW)
  bus.call(main.gates[main_roles.above[1]] - 0.13, A_X + 0.145, ABOVE_ROW)
  dummy_ties.call(main)

  # Lead AN over the pairs to the skewed pair's AN row
  d.via1(AN_X, BELOW_ROW, vertical: false)
  d.via1(AN_X, AN_LINK, vertical: false)
  d.signal_pin("AN", AN_X, BELOW_ROW - 0.145, AN_LINK + 0.145)
  bus.call(AN_X - 0.145, AN_LINK_X + 0.145, AN_LINK)

  # Lower the main pair's drains to the output buses
  main_roles.a_drains.each { |k| strap.call(main.columns[k], LOW_VIA, Y_BUS) }
  main_roles.b_drains.each { |k| strap.call(main.columns[k], LOW_VIA, YN_BUS) }

  # Wire the skewed pair: its wide half on A below, its narrow half on AN above
  wide = [1, 2, 3, 6, 7, 8]
  narrow = [4, 5]
  (wide + [9]).each { |k| d.poly_contact(skew.gates[k], BELOW_ROW) }
  ([0] + narrow).each { |k| d.poly_contact(skew.gates[k], ABOVE_ROW) }
  bus.call(A_X - 0.145, skew.gates[wide.last] + 0.13, BELOW_ROW)
  bus.call(skew.gates[narrow.first] - 0.13, AN_LINK_X + 0.145, ABOVE_ROW)
  strap.call(AN_LINK_X, ABOVE_ROW, AN_LINK)
  dummy_ties.call(skew)

  # Join the skewed pair's sources to its tail
  skew_sources = [2, 4, 6, 8].map { |k| skew.columns[k] }
  skew_sources.each { |x| strap.call(x, HIGH_VIA, SKEW_TAIL_BUS) }
  bus.call(tail.columns[5], skew_sources.last + 0.145, SKEW_TAIL_BUS)

  # Lower the skewed pair's drains to the output buses
  [1, 3, 7, 9].each { |k| strap.call(skew.columns[k], LOW_VIA, YN_BUS) }
  strap.call(skew.columns[5], LOW_VIA, Y_BUS)

  # Feed the balancing load's gates from the AN link over Metal2
  # The two cuts stand one above the other over the first gate, the upper one above the gate row, because the
  # columns below and the supply drop of RR1 beside the gate leave no room for a pair along the row.
  gate_row = balance.top + GATE_OFFSET
  an_via = gate_row + AN_VIA_OFFSET
  inner_gates = balance.gates[1..-2]
  inner_gates.each { |x| d.poly_contact(x, gate_row) }
  bus.call(inner_gates.first - 0.13, inner_gates.last + 0.13, gate_row)
  d.box("Metal2", AN_LINK_X, AN_LINK - 0.10, inner_gates.first + 0.10, AN_LINK + 0.10)
  d.metal2_strap(inner_gates.first, AN_LINK, an_via)
  d.via1_stack(inner_gates.first, an_via)

  # Join the balancing load's diffusions below it and feed them from the skewed pair's tail bus over Metal2
  # The load's drain and source both sit on TAILO, so it carries no current and its channel follows the skewed tail.
  inner_columns = balance.columns[1..-2]
  d.box("Metal1", inner_columns.first - 0.08, BALANCE_TAIL_ROW - 0.10, inner_columns.last + 0.08, BALANCE_TAIL_ROW + 0.10)
  inner_columns.each { |x| d.box("Metal1", x - 0.08, BALANCE_TAIL_ROW, x + 0.08, balance.bottom) }
  bus.call(tail.columns[5], BALANCE_FEED_X + 0.145, SKEW_TAIL_BUS)
  d.via1(BALANCE_FEED_X, SKEW_TAIL_BUS, vertical: false)
  d.metal2_strap(BALANCE_FEED_X, BALANCE_TAIL_ROW, SKEW_TAIL_BUS)
  d.box("Metal2", BALANCE_FEED_X - 0.10, BALANCE_TAIL_ROW - 0.10, inner_columns.first + 0.145, BALANCE_TAIL_ROW + 0.10)
  d.via1(inner_columns.first, BALANCE_TAIL_ROW, vertical: false)

  # Tie the balancing load's dummies, gate and outer diffusion, up to the VSUB band over Metal1
  [[balance.columns.first, balance.gates.first], [balance.columns.last, balance.gates.last]].each do |column, gate|
    d.poly_contact(gate, gate_row)
    d.box("Metal1", [column, gate].min - 0.08, gate_row - 0.13, [column, gate].max + 0.08, upper_sub)
    d.box("Metal1", column - 0.08, balance.top, column + 0.08, gate_row)
  end

  # Join both A rows at the A pin between the pairs
  d.via1(A_X, BELOW_ROW, vertical: false)
  d.via1(A_X, ABOVE_ROW, vertical: false)
  d.signal_pin("A", A_X, BELOW_ROW - 0.145, ABOVE_ROW + 0.145)

  # Run the output buses into the loads' lower heads, Y stepping down past RR1
  bus.call(main.columns[main_roles.b_drains.first] - 0.145, bodies["RR1"].center.x, YN_BUS)
  bus.call(main.columns[main_roles.a_drains.first] - 0.145, LOAD_JOG + BUS_HALF, Y_BUS)
  d.box("Metal1", LOAD_JOG - BUS_HALF, YN_BUS - BUS_HALF, LOAD_JOG + BUS_HALF, Y_BUS + BUS_HALF)
  bus.call(LOAD_JOG - BUS_HALF, bodies["RR2"].center.x, YN_BUS)

  # Pin the outputs on their buses
  pin_length = d.template["pins"]["min_length"]
  d.via1(YN_X, YN_BUS, vertical: false)
  d.signal_pin("YN", YN_X, YN_BUS - 0.145, YN_BUS - 0.145 + pin_length)
  d.via1(Y_X, Y_BUS, vertical: false)
  d.signal_pin("Y", Y_X, Y_BUS - 0.145, Y_BUS - 0.145 + pin_length)

  # Feed the loads' upper heads from VDD
  # Both cuts of each head sit at and below its contact, over the body, to keep the head's Metal1 clear of the
  # balancing load's TAILO row above it.
  bodies.each_value do |body|
    upper = body.top + Upclat::RESISTOR_HEAD
    d.via1_stack(body.center.x, upper - (Upclat::VIA + Upclat::VIA_SPACE) / 2)
    d.rail_drop(body.center.x, upper, "VDD", vdd_y - RAIL_JOG)
  end
end
]]></text>
</klayout-macro>
