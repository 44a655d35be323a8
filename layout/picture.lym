<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Picture of a cell layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# Picture of a cell layout

gds = $gds or raise "give the layout with -rd gds=PATH"
png = $png or raise "give the picture with -rd png=PATH"
raise "no layout #{gds}" unless File.exist?(gds)

# Draw with the kit's layer colours, scaled to 120 pixels a micrometre
view = RBA::LayoutView.new
view.load_layout(gds, true)
view.load_layer_props(File.join(ENV["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier
view.zoom_fit
box = view.box
view.save_image(png, [(box.width * 120).round, 400].max, [(box.height * 120).round, 400].max)
puts "picture: wrote #{png}"
]]></text>
</klayout-macro>
