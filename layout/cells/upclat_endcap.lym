<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_endcap layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_endcap layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair cell guard_rings].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

WIDTH = 1.92

Upclat.build("upclat_endcap") do |d, step|
  next unless step == :wire

  d.draw_template(WIDTH)
  d.close_rings(WIDTH, :right)
end
]]></text>
</klayout-macro>
