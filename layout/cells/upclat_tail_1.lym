<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_tail_1 layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_tail_1 layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair centroid_mirror cell].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

WIDTH = 8.16
CENTRE = WIDTH / 2
MIRROR_Y = 2.60

# Diffusion breaks just over Act.b put the inner source columns on site centres
BREAK = 0.22

# Pins and rows of wiring
IIN_X, IIN_BOTTOM = 3.60, 5.60
OUT_X, OUT_TOP = 4.08, 3.40
GATE_OFFSET = 0.31
OUT_BUS_OFFSET = 0.35
SOURCE_VIA = 2.90
BUS_HALF = 0.13
RAIL_JOG = 1.05

mirror = nil
Upclat.build("upclat_tail_1") do |d, step|
  if step == :arrange
    mirror = d.centroid_mirror(reference: %w[MM1 IIN VSS], output: %w[MM2 OUT VSS], dummies: %w[MM3 MM4],
                               dummy_net: "VSUB", centre: CENTRE, y: MIRROR_Y, space: BREAK)
    next
  end

  d.draw_template(WIDTH)

  # Drop sources to VSS
  mirror.columns_on("VSS").each do |x|
    d.via1(x, SOURCE_VIA)
    d.rail_drop(x, SOURCE_VIA, "VSS", RAIL_JOG)
  end

  # Join the output drains under the mirror
  bus_y = mirror.bottom - OUT_BUS_OFFSET
  drains = mirror.columns_on("OUT")
  drains.each { |x| d.box("Metal1", x - 0.08, bus_y, x + 0.08, mirror.bottom) }
  d.box("Metal1", drains.first - 0.08, bus_y - BUS_HALF, drains.last + 0.08, bus_y + BUS_HALF)
  d.via1(OUT_X, bus_y, vertical: false)
  d.signal_pin("OUT", OUT_X, d.template["pins"]["zone"][0], OUT_TOP)

  # Tie the mirror gates to the reference drain above the mirror
  gate_y = mirror.top + GATE_OFFSET
  gates = (mirror.gates_of("MM1") + mirror.gates_of("MM2")).sort
  half_length = mirror.islands.first.length / 2
  d.box("GatPoly", gates.first - half_length, gate_y - 0.15, gates.last + half_length, gate_y + 0.15)
  gates.each { |x| d.poly_contact(x, gate_y) }
  d.box("Metal1", gates.first - 0.13, gate_y - BUS_HALF, gates.last + 0.13, gate_y + BUS_HALF)
  mirror.columns_on("IIN").each { |x| d.box("Metal1", x - 0.08, mirror.top, x + 0.08, gate_y) }
  d.via1(IIN_X, gate_y, vertical: false)
  d.signal_pin("IIN", IIN_X, IIN_BOTTOM, gate_y + 0.145)

  # Tie dummies to the lower VSUB band
  band = d.template["rings"]["bands"].find { |entry| entry["name"] == "inner_lower" }["metal1"]
  band_y = (band[0] + band[1]) / 2
  dummy_y = mirror.bottom - GATE_OFFSET
  outer = mirror.columns_on("VSUB")
  [["MM3", outer.first], ["MM4", outer.last]].each do |device, x|
    gate = mirror.gates_of(device).first
    d.poly_contact(gate, dummy_y)
    d.box("Metal1", [x, gate].min - 0.13, dummy_y - BUS_HALF, [x, gate].max + 0.13, dummy_y + BUS_HALF)
    d.box("Metal1", x - 0.08, band_y, x + 0.08, mirror.bottom)
  end
end
]]></text>
</klayout-macro>
