<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_bias_1 layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_bias_1 layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair cell].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

WIDTH = 31.68

# Columns from left to right
RESISTOR_X, RESISTOR_Y = 0.72, 3.07
DIODE_X, DIODE_Y = 1.69, 2.54
CAP_X, CAP_Y = 4.89, 2.20

# Rows of horizontal wiring
IREF_ROW = 6.85
DUMMY_ROW = 2.23
CAP_GATE_ROW = 7.51
IREF_PIN_VIA = 5.60
SOURCE_VIAS = [0.30, 0.80]
CAP_CONTACT_OFFSET = 0.70
BUS_HALF = 0.13
RAIL_JOG = 1.05

diode = cap = resistor = nil
Upclat.build("upclat_bias_1") do |d, step|
  if step == :arrange
    diode = d.finger_row([["MM3", 0], ["MM1", 0], ["MM4", 0]], DIODE_X, DIODE_Y)
    cap = d.finger_row((0...d.finger_count("MM2")).map { |k| ["MM2", k] }, CAP_X, CAP_Y)
    resistor = d.place_resistor("RR1", RESISTOR_X, RESISTOR_Y)
    next
  end

  d.draw_template(WIDTH)
  bias_y = d.template["bias_track"]["y"]
  rings = d.template["rings"]["bands"]
  lower_sub = rings.find { |band| band["name"] == "inner_lower" }["metal1"]
  lower_sub_y = (lower_sub[0] + lower_sub[1]) / 2

  # Drop the diode source and every capacitor terminal to VSS
  sources = [[diode.columns[1], diode.bottom]] + cap.columns.map { |x| [x, cap.bottom] }
  sources.each do |x, bottom|
    SOURCE_VIAS.each { |offset| d.via1(x, bottom + offset) }
    d.rail_drop(x, bottom + SOURCE_VIAS.last, "VSS", RAIL_JOG)
  end

  # Join the capacitor gates and lift them to the bias track
  half_length = cap.length / 2
  d.box("GatPoly", cap.gates.first - half_length, CAP_GATE_ROW - 0.15, cap.gates.last + half_length, CAP_GATE_ROW + 0.15)
  cap.gates.each do |x|
    [-CAP_CONTACT_OFFSET, CAP_CONTACT_OFFSET].each { |offset| d.poly_contact(x + offset, CAP_GATE_ROW) }
  end
  d.box("Metal1", cap.gates.first - CAP_CONTACT_OFFSET - 0.13, CAP_GATE_ROW - BUS_HALF,
        cap.gates.last + CAP_CONTACT_OFFSET + 0.13, CAP_GATE_ROW + BUS_HALF)
  cap.gates.each do |x|
    d.via1(x, CAP_GATE_ROW, vertical: false)
    d.metal2_strap(x, bias_y, CAP_GATE_ROW)
    d.via2(x, bias_y)
  end

  # Tie the diode gate and drain to the resistor's IREF end
  gate, drain = diode.gates[1], diode.columns[2]
  d.poly_contact(gate, IREF_ROW)
  d.box("Metal1", drain - 0.08, diode.top - 0.04, drain + 0.08, IREF_ROW)
  d.box("Metal1", RESISTOR_X - 0.23, IREF_ROW - BUS_HALF, drain + 0.08, IREF_ROW + BUS_HALF)

  # Place the IREF pin over the drain
  d.via1(drain, IREF_PIN_VIA)
  d.via1(drain, IREF_ROW, vertical: false)
  d.signal_pin("IREF", drain, IREF_PIN_VIA - 0.145, IREF_ROW + 0.145)

  # Lift the resistor's other end to the bias track
  lower = resistor.bottom - Upclat::RESISTOR_HEAD
  d.via1(RESISTOR_X, lower, vertical: false)
  d.metal2_strap(RESISTOR_X, lower, bias_y)
  d.via2(RESISTOR_X, bias_y)

  # Tie the diode's dummies to the lower VSUB band
  [[diode.gates[0], diode.columns[0]], [diode.gates[2], diode.columns[3]]].each do |x, outer|
    d.poly_contact(x, DUMMY_ROW)
    d.box("Metal1", [x - 0.13, outer - 0.08].min, DUMMY_ROW - BUS_HALF, [x + 0.13, outer + 0.08].max, DUMMY_ROW + BUS_HALF)
    d.box("Metal1", outer - 0.08, lower_sub_y, outer + 0.08, diode.bottom + 0.04)
  end
end
]]></text>
</klayout-macro>
