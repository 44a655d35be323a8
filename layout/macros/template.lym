<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT row template</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# UPCLAT row template

module Upclat

  class Drawing

    # Draw the row template
    def draw_template(width)
      site = @template["site"]
      height = site["height"]
      sites = width / site["width"]
      raise "cell width #{width} is no whole number of #{site['name']} sites" if (sites - sites.round).abs > 1e-6 || sites.round < 1

      # Mark the boundary
      box("prBoundary", 0, 0, width, height)

      # Draw rails and supply bands
      @template["rails"].each do |net, rail|
        half = rail["width"] / 2
        pin(net, rail["layer"], 0, rail["y"] - half, width, rail["y"] + half)
      end
      @template["supply_bands"].each do |net, band|
        half = band["width"] / 2
        pin(net, band["layer"], 0, band["y"] - half, width, band["y"] + half)
      end

      # Stack vias on each rail at both sides
      stacks = @template["via_stacks"]
      pad_width, pad_height = stacks["pad"]["width"], stacks["pad"]["height"]
      @template["rails"].each_value do |rail|
        [stacks["inset"], width - stacks["inset"]].uniq.each do |x|
          square("Via1", x, rail["y"], stacks["via1"])
          square("Via2", x, rail["y"], stacks["via2"])
          left = [x - pad_width / 2, 0].max
          right = [x + pad_width / 2, width].min
          box("Metal2", left, rail["y"] - pad_height / 2, right, rail["y"] + pad_height / 2)
        end
      end

      # Draw the ring bands
      rings = @template["rings"]
      inset = rings["activ_inset"]
      contact = rings["contact"]
      @template["rings"]["bands"].each do |band|
        box("NWell", 0, band["well"][0], width, band["well"][1]) if band["well"]
        box("pSD", 0, band["implant"][0], width, band["implant"][1]) if band["implant"]
        bottom, top = band["activ"]
        if width - 2 * inset > 1e-6
          box("Activ", inset, bottom, width - inset, top)
        end
        last = sites.round - 1 - contact["skip_end_sites"]
        (contact["skip_end_sites"]..last).each do |k|
          square("Cont", contact["offset"] + k * contact["pitch"], (bottom + top) / 2, contact["size"])
        end
        pin(band["net"], "Metal1", 0, band["metal1"][0], width, band["metal1"][1])
      end

      # Draw the bias track
      track = @template["bias_track"]
      half = track["width"] / 2
      pin(track["net"], track["layer"], 0, track["y"] - half, width, track["y"] + half)
    end
  end
end
]]></text>
</klayout-macro>
