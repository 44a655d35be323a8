<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>A row between end caps for the kit's DRC</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# Row between end caps

output = $output or raise "give the output GDS with -rd output=PATH"
folder = $gds || "build/gds"
names = ($cells || "upclat_endcap_tie upclat_buf_1 upclat_spacer_1 upclat_buf_1 upclat_endcap").split

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("endcap_row")

# Read each built cell once
cells = {}
names.uniq.each do |name|
  path = File.join(folder, "#{name}.gds")
  raise "no layout #{path}; build it with make #{path}" unless File.exist?(path)
  source = RBA::Layout.new
  source.read(path)
  cell = source.cell(name) or raise "#{path} has no cell #{name}"
  target = layout.create_cell(name)
  target.copy_tree(cell)
  cells[name] = target
end

# Place the cells side by side on their boundaries
x = 0
names.each do |name|
  cell = cells[name]
  boundary = cell.bbox_per_layer(layout.layer(189, 4))
  raise "#{name} has no boundary on prBoundary (189/4)" if boundary.empty?
  top.insert(RBA::CellInstArray.new(cell.cell_index, RBA::Trans.new(x - boundary.left, 0)))
  puts "endcap row: #{name} at x = #{x * layout.dbu} um"
  x += boundary.width
end

temporary = "#{output}.part"
options = RBA::SaveLayoutOptions.new
options.format = "GDS2"
layout.write(temporary, options)
File.rename(temporary, output)
puts "endcap row: wrote #{output} (#{x * layout.dbu} um wide, #{names.size} cells)"
]]></text>
</klayout-macro>
