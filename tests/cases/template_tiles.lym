<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Row template tiles for the kit's DRC</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[# encoding: utf-8
# Row template tiles for the kit's DRC

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

output = $output or raise "give the output GDS with -rd output=PATH"
template = Upclat.load_template($template || "layout/template.yaml")
width = 10 * template["site"]["width"]
zone = template["device_zone"]
margin = template["side_margin"]

layout = RBA::Layout.new
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tiles")

# Draw an empty tile, then one with a minimum-length NMOS at each corner of the device zone
# The kit PCell at W 0.15 um breaks Gat.e and M1.d on its own, so the corner devices are 0.6 um wide.
tiles = {}
%w[tile_empty tile_corners].each_with_index do |name, k|
  cell = layout.create_cell(name)
  Upclat::Drawing.new(layout, cell, template).draw_template(width)
  top.insert(RBA::CellInstArray.new(cell.cell_index, RBA::Trans.new(0, k * 60_000)))
  tiles[name] = cell
end

nmos = layout.create_cell("nmos", "SG13_dev", { "model" => "sg13_lv_nmos", "w" => "0.6u", "l" => "0.13u", "ng" => "1" })
raise "the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH" unless nmos
activ = RBA::Region.new(nmos.begin_shapes_rec(layout.layer(1, 0))).bbox
raise "the kit's nmos PCell drew no Activ" if activ.empty?
um = ->(value) { (value * 1000).round }
corners = [
  [um.(margin) - activ.left, um.(zone["bottom"]) - activ.bottom],
  [um.(width - margin) - activ.right, um.(zone["bottom"]) - activ.bottom],
  [um.(margin) - activ.left, um.(zone["top"]) - activ.top],
  [um.(width - margin) - activ.right, um.(zone["top"]) - activ.top],
]
corners.each do |x, y|
  tiles["tile_corners"].insert(RBA::CellInstArray.new(nmos.cell_index, RBA::Trans.new(x, y)))
end

top.flatten(-1, true)
layout.write(output)
puts "template tiles: wrote #{output} (#{width} um wide, #{corners.size} corner devices)"
]]></text>
</klayout-macro>
