# encoding: utf-8
# Layout macro cases: each prints "NAME: ok ..." or "NAME: refused: MESSAGE"

macros = File.join(Dir.pwd, "layout", "macros")
%w[wiring template abba_pair centroid_mirror cell latch gate].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }
template = Upclat.load_template("layout/template.yaml")

def drawing_of(cell, template)
  layout = RBA::Layout.new
  layout.read("build/devices/#{cell}.oas")
  Upclat::Drawing.new(layout, layout.cell(cell), template)
end

def blank(template)
  layout = RBA::Layout.new
  layout.dbu = 0.001
  Upclat::Drawing.new(layout, layout.create_cell("blank"), template)
end

def try(name)
  result = yield
  puts "#{name}: ok #{result}"
rescue => error
  puts "#{name}: refused: #{error.message}"
end

# Signal pins on and just off the track, length and zone
try("pin_on_track") { blank(template).signal_pin("A", 0.72, 2.10, 3.36) }
try("pin_5nm_right") { blank(template).signal_pin("A", 0.725, 2.10, 3.36) }
try("pin_5nm_left") { blank(template).signal_pin("A", 0.715, 2.10, 3.36) }
try("pin_1.25_long") { blank(template).signal_pin("A", 0.72, 2.10, 3.35) }
try("pin_below_zone") { blank(template).signal_pin("A", 0.72, 2.095, 3.36) }
try("pin_above_zone") { blank(template).signal_pin("A", 0.72, 6.72, 7.985) }

# Template widths
try("template_one_site") { blank(template).draw_template(0.48) }
try("template_off_site") { blank(template).draw_template(0.50) }

# Rail drops land on the nearest site centre, from either side
[1.35, 1.45].each do |x|
  try("rail_drop_#{x}") do
    d = blank(template)
    d.rail_drop(x, 2.80, "VSS", 1.05)
    vias = RBA::Region.new(d.cell.begin_shapes_rec(d.layer("Via1"))).each.select { |via| via.bbox.center.y.abs < 300 }
    vias.map { |via| via.bbox.center.x / 1000.0 }.uniq.inspect
  end
end

# Tap islands of a one-site cell: four islands, each of at least Act.d
try("islands_one_site") do
  d = blank(template)
  d.draw_template(0.48)
  d.draw_ring_islands(0.48)
  islands = RBA::Region.new(d.cell.begin_shapes_rec(d.layer("Activ"))).merged.each.to_a
  "#{islands.size} #{(islands.map(&:area).min / 1e6).round(4)}"
end

# Stacked cuts on a terminal column, and a riser joined under a bus
try("via1_stack") do
  d = blank(template)
  d.via1_stack(1.00, 4.39)
  cuts = RBA::Region.new(d.cell.begin_shapes_rec(d.layer("Via1"))).count
  landing = RBA::Region.new(d.cell.begin_shapes_rec(d.layer("Metal2"))).bbox
  "#{cuts} #{landing.width / 1000.0} #{landing.bottom / 1000.0} #{landing.top / 1000.0}"
end
try("via1_under_bus") do
  d = blank(template)
  d.via1_under_bus(1.00, 3.73)
  cuts = RBA::Region.new(d.cell.begin_shapes_rec(d.layer("Via1"))).count
  metal1 = RBA::Region.new(d.cell.begin_shapes_rec(d.layer("Metal1"))).bbox
  "#{cuts} #{metal1.top / 1000.0}"
end

# Pairs and rows
try("abba_good") { drawing_of("upclat_buf_1", template).abba_pair("MM1", "MM2", ["MM3", "MM4"], 5.84, 4.04).gates.size }
try("abba_unequal_fingers") { drawing_of("upclat_buf_1", template).abba_pair("MM5", "MM1", ["MM3", "MM4"], 5.84, 4.04) }
try("abba_one_dummy") { drawing_of("upclat_buf_1", template).abba_pair("MM1", "MM2", ["MM3"], 5.84, 4.04) }
try("row_mixed_sizes") { drawing_of("upclat_buf_1", template).finger_row([["MM1", 0], ["MM5", 0]], 1.2, 2.54) }
try("row_missing_finger") { drawing_of("upclat_buf_1", template).finger_row([["MM1", 7]], 1.2, 2.54) }

# Mirrors
mirror = { reference: %w[MM1 IIN VSS], output: %w[MM2 OUT VSS], dummies: %w[MM3 MM4], dummy_net: "VSUB", centre: 4.08, y: 2.6, space: 0.22 }
try("mirror_good") do
  m = drawing_of("upclat_tail_1", template).centroid_mirror(**mirror)
  "R #{m.centroid('MM1').round(4)} T #{m.centroid('MM2').round(4)}"
end
try("mirror_odd_output") { drawing_of("upclat_tail_1", template).centroid_mirror(**mirror, reference: %w[MM2 IIN VSS], output: %w[MM1 OUT VSS]) }
try("mirror_one_dummy") { drawing_of("upclat_tail_1", template).centroid_mirror(**mirror, dummies: %w[MM3]) }
try("mirror_no_reference") { drawing_of("upclat_tail_1", template).centroid_mirror(**mirror, reference: %w[MM9 IIN VSS]) }

# Two-level gates: the compact frame follows the second upper pair, and bad wiring options are refused
and2 = { pins: { "CK" => "B", "CKN" => "BN", "D" => "A", "DN" => "AN" }, below: "VDD", above: "VSUB" }
try("gate_and2_frame") do
  gate = Upclat::Gate.new(**and2)
  gate.arrange(drawing_of("upclat_and2_1", template))
  "#{gate.width.round(4)} #{gate.q_x.round(4)}"
end
try("latch_compact_frame") do
  latch = Upclat::Latch.new(compact: true)
  latch.arrange(drawing_of("upclat_latch_1", template))
  "#{latch.width.round(4)} #{latch.q_x.round(4)}"
end
try("gate_below_vsub") { Upclat::Gate.new(**and2, below: "VSUB") }
try("gate_above_vdd") { Upclat::Gate.new(**and2, above: "VDD") }
try("gate_join_with_pin") { Upclat::Gate.new(**and2, below: "A", join: true) }
try("gate_join_to_tie") { Upclat::Gate.new(**and2, join: true) }
try("gate_cross_without_pin") { Upclat::Gate.new(**and2, pins: { "CK" => "B", "CKN" => "BN" }, above: :cross) }
