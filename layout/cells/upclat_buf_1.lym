<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_buf_1 layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_buf_1 layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair cell].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

WIDTH = 13.44

# Columns from left to right
VBN_X = 0.72
TAIL_X, TAIL_Y = 1.20, 2.54
A_X = 5.52
PAIR_X, PAIR_Y = 5.84, 4.04
AN_X = 9.84
LOADS = [["RR1", "YN", 10.32, 7.03], ["RR2", "Y", 12.24, 7.53]]
LOAD_CENTRES = { "RR1" => 11.28, "RR2" => 12.72 }
LOAD_Y = 3.29

# Rows of horizontal wiring
TAIL_BUS = [2.10, 2.36]
A_ROW, B_ROW = 3.73, 6.35
VBN_ROW = 6.85
SOURCE_VIA, DRAIN_VIA, TAIL_SOURCE_VIA = 4.40, 5.70, 2.80
BUS_HALF = 0.13
RAIL_JOG = 1.05

tail = pair = nil
bodies = {}
Upclat.build("upclat_buf_1") do |d, step|
  if step == :arrange
    tail = d.finger_row((0...4).map { |k| ["MM5", k] }, TAIL_X, TAIL_Y)
    pair = d.abba_pair("MM1", "MM2", ["MM3", "MM4"], PAIR_X, PAIR_Y)
    LOADS.each do |name, _, pin_x, _|
      bodies[name] = d.place_resistor(name, LOAD_CENTRES[name], LOAD_Y)
    end
    next
  end

  d.draw_template(WIDTH)
  vdd_y = d.template["rails"]["VDD"]["y"]

  # Drop tail sources to VSS
  tail.columns.each_with_index.select { |_, k| k.even? }.each do |x, _|
    d.via1(x, TAIL_SOURCE_VIA)
    d.rail_drop(x, TAIL_SOURCE_VIA, "VSS", RAIL_JOG)
  end

  # Join tail drains and pair sources
  tail.columns.each_with_index.select { |_, k| k.odd? }.each do |x, _|
    d.box("Metal1", x - 0.08, TAIL_BUS[0], x + 0.08, tail.bottom)
  end
  sources = [pair.columns[2], pair.columns[4]]
  d.box("Metal1", tail.columns[1] - 0.08, TAIL_BUS[0], sources.last + 0.145, TAIL_BUS[1])
  tail_bus_y = (TAIL_BUS[0] + TAIL_BUS[1]) / 2
  sources.each do |x|
    d.via1(x, SOURCE_VIA)
    d.metal2_strap(x, tail_bus_y, SOURCE_VIA)
    d.via1(x, tail_bus_y, vertical: false)
  end

  # Tie tail gates to the bias track
  half_length = tail.length / 2
  d.box("GatPoly", tail.gates.first - half_length, VBN_ROW - 0.15, tail.gates.last + half_length, VBN_ROW + 0.15)
  tail.gates.each { |x| d.poly_contact(x, VBN_ROW) }
  d.box("Metal1", VBN_X - 0.145, VBN_ROW - BUS_HALF, tail.gates.last + 0.13, VBN_ROW + BUS_HALF)
  d.via1(VBN_X, VBN_ROW, vertical: false)
  bias_y = d.template["bias_track"]["y"]
  d.metal2_strap(VBN_X, bias_y, VBN_ROW)
  d.via2(VBN_X, bias_y)

  # Wire A gates to the A pin
  a_gates = [pair.gates[1], pair.gates[4]]
  a_gates.each { |x| d.poly_contact(x, A_ROW) }
  d.box("Metal1", A_X - 0.145, A_ROW - BUS_HALF, a_gates.last + 0.13, A_ROW + BUS_HALF)
  d.via1(A_X, A_ROW, vertical: false)
  d.signal_pin("A", A_X, 2.50, 4.00)

  # Wire AN gates to the AN pin
  b_gates = [pair.gates[2], pair.gates[3]]
  b_gates.each { |x| d.poly_contact(x, B_ROW) }
  d.box("Metal1", b_gates.first - 0.13, B_ROW - BUS_HALF, AN_X + 0.145, B_ROW + BUS_HALF)
  d.via1(AN_X, B_ROW, vertical: false)
  d.signal_pin("AN", AN_X, 4.90, B_ROW + 0.145)

  # Tie dummies to the VSUB bands
  rings = d.template["rings"]["bands"]
  upper_sub = rings.find { |band| band["name"] == "inner_upper" }["metal1"]
  lower_sub = rings.find { |band| band["name"] == "inner_lower" }["metal1"]
  left, right = pair.columns.first, pair.columns.last
  d.poly_contact(pair.gates.first, B_ROW)
  d.box("Metal1", left - 0.08, B_ROW - BUS_HALF, pair.gates.first + 0.13, B_ROW + BUS_HALF)
  d.box("Metal1", left - 0.08, pair.top, left + 0.08, (upper_sub[0] + upper_sub[1]) / 2)
  d.poly_contact(pair.gates.last, A_ROW)
  d.box("Metal1", pair.gates.last - 0.13, A_ROW - BUS_HALF, right + 0.08, A_ROW + BUS_HALF)
  d.box("Metal1", right - 0.08, (lower_sub[0] + lower_sub[1]) / 2, right + 0.08, pair.bottom)

  # Lift pair drains to the output buses
  drains = { "YN" => [pair.columns[1], pair.columns[5]], "Y" => [pair.columns[3]] }
  LOADS.each do |name, net, pin_x, bus_y|
    drains[net].each do |x|
      d.via1(x, DRAIN_VIA)
      d.metal2_strap(x, DRAIN_VIA, bus_y)
      d.via1(x, bus_y, vertical: false)
    end
    d.box("Metal1", drains[net].min - 0.145, bus_y - BUS_HALF, pin_x + 0.145, bus_y + BUS_HALF)

    # Connect the load to its pin and to VDD
    body = bodies[name]
    centre = body.center.x
    lower = body.bottom - Upclat::RESISTOR_HEAD
    upper = body.top + Upclat::RESISTOR_HEAD
    d.via1(pin_x, bus_y, vertical: false)
    d.box("Metal1", pin_x - 0.145, lower - 0.15, centre, lower + 0.15)
    d.via1(pin_x, lower, vertical: false)
    d.signal_pin(net, pin_x, lower - 0.145, bus_y + 0.145)
    d.via1(centre, upper)
    d.rail_drop(centre, upper, "VDD", vdd_y - RAIL_JOG)
  end
end
]]></text>
</klayout-macro>
