<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>upclat_mux2_1 layout</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# upclat_mux2_1 layout

macros = File.join($root || Dir.pwd, "layout", "macros")
%w[wiring template abba_pair cell latch gate].each { |name| RBA::Macro.new(File.join(macros, "#{name}.lym")).run }

gate = Upclat::Gate.new(pins: { "CK" => "S", "CKN" => "SN", "D" => "B", "DN" => "BN" }, below: "A", above: "AN", swap: true)
Upclat.build("upclat_mux2_1") do |d, step|
  if step == :arrange
    gate.arrange(d)
    next
  end

  d.draw_template(gate.width)
  gate.wire(d)
end
]]></text>
</klayout-macro>
