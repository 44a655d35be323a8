<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Picture of a cell layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# Picture of a cell layout

gds = $gds or raise "give the layout with -rd gds=PATH"
png = $png or raise "give the picture with -rd png=PATH"
raise "no layout #{gds}" unless File.exist?(gds)

# Keep within the given width and height in pixels, if any
limits = { "width" => $width, "height" => $height }.compact.to_h do |name, text|
  pixels = Integer(text, exception: false)
  raise "-rd #{name} must be a whole number of pixels, got #{text}" unless pixels && pixels > 0
  [name, pixels]
end

# Draw with the kit's layer colours, at 100 pixels a micrometre unless a limit asks for fewer
view = RBA::LayoutView.new
view.load_layout(gds, true)
view.load_layer_props(File.join(ENV["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier
box = view.cellview(0).cell.dbbox.enlarged(0.5, 0.5)
scale = [100.0, limits.fetch("width", Float::INFINITY) / box.width, limits.fetch("height", Float::INFINITY) / box.height].min
view.save_image_with_options(png, (box.width * scale).round, (box.height * scale).round, 0, 0, 0, box, false)
puts "picture: wrote #{png}"
]]></text>
</klayout-macro>
