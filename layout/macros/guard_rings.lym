<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT end caps: ring closures and the ring tie</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# UPCLAT ring closures and tie

module Upclat

  # Closing segments, measured from the row's outer end
  # The NWell keeps 0.31 um from the outer side, half of NW.b, so that two caps placed back to back
  # keep their wells apart. That is also clear of NW.d to a neighbour's NMOS 0.24 um from its side.
  WELL_SIDE = 0.31
  WELL_TAP = 0.24
  WELL_TO_PTAP = 0.24
  CLOSING_ACTIV = 0.31
  CONT_ACTIV_ENCLOSURE = 0.07

  # Ring contacts
  # A band contact within 0.34 um (Cont plus Cnt.b) of a column's centre line is dropped.
  CONTACT_PITCH = 0.48
  CONTACT_CLEARANCE = 0.34

  Closure = Struct.new(:well, :ntap, :vnw_metal, :ptap, :psd, :vsub_metal)

  class Drawing

    def ring_band(name)
      @template["rings"]["bands"].find { |band| band["name"] == name } or
        raise "layout/template.yaml has no ring band #{name}"
    end

    # Place the closing segments of one end
    def ring_closure(width, side)
      raise "a ring closure is drawn at the :left or :right end, not #{side.inspect}" unless %i[left right].include?(side)
      outer, inner = ring_band("outer_lower"), ring_band("inner_lower")
      metal_inset = outer["metal1"][0] - outer["activ"][0]
      implant = inner["activ"][0] - inner["implant"][0]

      well = [WELL_SIDE, WELL_SIDE + 2 * WELL_TAP + CLOSING_ACTIV]
      ntap = [well[0] + WELL_TAP, well[1] - WELL_TAP]
      ptap = [well[1] + WELL_TO_PTAP, well[1] + WELL_TO_PTAP + CLOSING_ACTIV]
      psd = [ptap[0] - implant, ptap[1] + implant]
      free = width - @template["side_margin"]
      raise "the ring closure needs #{psd[1] + @template['side_margin']} um, the cell is #{width} um wide" if psd[1] > free + 1e-6

      # Mirror a right end
      place = lambda do |low, high|
        side == :left ? [low, high] : [width - high, width - low]
      end
      Closure.new(place.(*well), place.(*ntap), place.(ntap[0] + metal_inset, ntap[1] - metal_inset),
                  place.(*ptap), place.(*psd), place.(ptap[0] + metal_inset, ptap[1] - metal_inset))
    end

    # Close both rings at one end of a row
    def close_rings(width, side)
      closure = ring_closure(width, side)
      outer_bands = [ring_band("outer_lower"), ring_band("outer_upper")]
      inner_bands = [ring_band("inner_lower"), ring_band("inner_upper")]

      # Cut the inner bands back to their closing segment
      outward = lambda do |range|
        side == :left ? [-1.0, range[0]] : [range[1], width + 1.0]
      end
      inner_bands.each do |band|
        cut_layer("pSD", *outward.(closure.psd), *band["implant"])
        cut_layer("Activ", *outward.(closure.ptap), *band["activ"])
        %w[Metal1 Metal1.pin].each { |name| cut_layer(name, *outward.(closure.vsub_metal), *band["metal1"]) }
        kept = side == :left ? [closure.vsub_metal[0], width] : [0.0, closure.vsub_metal[1]]
        move_labels("Metal1.label", *outward.(closure.vsub_metal), *band["metal1"], (kept[0] + kept[1]) / 2)
      end

      # Clear band contacts next to each contact column
      [[outer_bands, closure.ntap], [inner_bands, closure.ptap]].each do |bands, activ|
        column = (activ[0] + activ[1]) / 2
        near = side == :left ? [-1.0, column + CONTACT_CLEARANCE] : [column - CONTACT_CLEARANCE, width + 1.0]
        bands.each { |band| drop_contacts(*near, *band["activ"]) }
      end

      # Draw the outer segment
      bottom, top = outer_bands[0], outer_bands[1]
      box("NWell", closure.well[0], bottom["well"][0], closure.well[1], top["well"][1])
      box("Activ", closure.ntap[0], bottom["activ"][0], closure.ntap[1], top["activ"][1])
      contact_column(closure.ntap, bottom["activ"][0], top["activ"][1])
      pin(bottom["net"], "Metal1", closure.vnw_metal[0], bottom["metal1"][0], closure.vnw_metal[1], top["metal1"][1])

      # Draw the inner segment
      bottom, top = inner_bands
      box("pSD", closure.psd[0], bottom["implant"][0], closure.psd[1], top["implant"][1])
      box("Activ", closure.ptap[0], bottom["activ"][0], closure.ptap[1], top["activ"][1])
      contact_column(closure.ptap, bottom["activ"][0], top["activ"][1])
      pin(bottom["net"], "Metal1", closure.vsub_metal[0], bottom["metal1"][0], closure.vsub_metal[1], top["metal1"][1])

      # Raise the implant between the closing strip and the inner side to a spacer island's
      # A spacer's ptap island needs pSD above the band, and the closing strip stands only the side margin from the
      # inner side, which would leave a pSD.b notch beside a spacer.
      inner = side == :left ? [closure.psd[1], width] : [0.0, closure.psd[0]]
      inner_bands.each do |band|
        implant = island_implant(band)
        box("pSD", inner[0], implant[0], inner[1], implant[1])
      end
    end

    # Tie VNW to VDD and VSUB to VSS, once each
    def tie_rings(width, side)
      closure = ring_closure(width, side)
      vdd = @template["rails"]["VDD"]
      outer = ring_band("outer_upper")

      # Join the upper VNW band to the VDD rail
      box("Metal1", closure.vnw_metal[0], outer["metal1"][1], closure.vnw_metal[1], vdd["y"] - vdd["width"] / 2)

      # Drop the lower VSUB band to the VSS rail at a site centre
      # The strap keeps at least a site away from the via stacks, so it stays out of the side margins,
      # and the band's Metal1 is widened over to it.
      inner = ring_band("inner_lower")
      pitch = @template["site"]["width"]
      stacks = @template["via_stacks"]["inset"]
      centre = (closure.vsub_metal[0] + closure.vsub_metal[1]) / 2
      sites = (0...(width / pitch).round).map { |k| pitch / 2 + k * pitch }
      sites = sites.select { |x| x > stacks + pitch - 1e-6 && x < width - stacks - pitch + 1e-6 }
      raise "a #{width} um cell has no site for the VSUB tie between its via stacks" if sites.empty?
      x = sites.min_by { |site| (site - centre).abs }
      y = (inner["metal1"][0] + inner["metal1"][1]) / 2
      reach = Upclat::VIA / 2 + Upclat::METAL_END
      box("Metal1", [x - reach, closure.vsub_metal[0]].min, inner["metal1"][0],
          [x + reach, closure.vsub_metal[1]].max, inner["metal1"][1])
      via1(x, y)
      rail_drop(x, y, "VSS", y)

      # Join the strap to the closing strip with a second cut, a cut pitch above the band
      # The band has no room for a second cut beside the first, between the VNW closure and the side margin. One
      # Metal2 plate covers both cuts, so that they land in one overlap of the two metals.
      column = (closure.vsub_metal[0] + closure.vsub_metal[1]) / 2
      second = y + Upclat::VIA + Upclat::VIA_SPACE
      square("Via1", column, second, Upclat::VIA)
      box("Metal2", [x, column].min - 0.10, y, [x, column].max + Upclat::VIA / 2 + Upclat::METAL_END, second + 0.10)
    end

    # Cut a box out of every shape on a layer
    def cut_layer(name, left, right, bottom, top)
      cut = RBA::Region.new(RBA::Box.new(um(left), um(bottom), um(right), um(top)))
      rebuild(name) do |polygon|
        next [polygon] unless polygon.bbox.overlaps?(cut.bbox)
        pieces = []
        (RBA::Region.new(polygon) - cut).each { |piece| pieces << piece }
        pieces
      end
    end

    def drop_contacts(left, right, bottom, top)
      area = RBA::Box.new(um(left), um(bottom), um(right), um(top))
      rebuild("Cont") { |polygon| area.contains?(polygon.bbox.center) ? [] : [polygon] }
    end

    def rebuild(name)
      shapes = @cell.shapes(layer(name))
      polygons, texts = [], []
      shapes.each { |shape| shape.is_text? ? texts << shape.text : polygons << shape.polygon }
      shapes.clear
      texts.each { |text| shapes.insert(text) }
      polygons.each do |polygon|
        yield(polygon).each { |piece| shapes.insert(piece.is_box? ? piece.bbox : piece) }
      end
    end

    # Move labels out of a cut to x
    def move_labels(name, left, right, bottom, top, x)
      area = RBA::Box.new(um(left), um(bottom), um(right), um(top))
      shapes = @cell.shapes(layer(name))
      texts, others = [], []
      shapes.each { |shape| shape.is_text? ? texts << shape.text : others << shape.polygon }
      shapes.clear
      others.each { |polygon| shapes.insert(polygon) }
      texts.each do |text|
        text = RBA::Text.new(text.string, RBA::Trans.new(um(x), text.y)) if area.contains?(RBA::Point.new(text.x, text.y))
        shapes.insert(text)
      end
    end

    # Contact a closing strip every 0.48 um, symmetric about mid-height
    def contact_column(activ, bottom, top)
      x = (activ[0] + activ[1]) / 2
      middle = @template["site"]["height"] / 2
      edge = Upclat::CONT / 2 + CONT_ACTIV_ENCLOSURE
      steps = [middle - bottom - edge, top - edge - middle].map { |reach| (reach / CONTACT_PITCH + 1e-6).floor }.min
      (-steps..steps).each { |k| square("Cont", x, middle + k * CONTACT_PITCH, Upclat::CONT) }
    end
  end
end
]]></text>
</klayout-macro>
