<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT QA deck: pairs, centroids, guard rings and via joints</description>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# UPCLAT QA deck

require "yaml"
require "set"

module UpclatQA

  # A reason the deck cannot judge a cell
  class Unable < StandardError; end

  RULES = {
    "pair.dummy" => "a differential pair without a dummy finger at one of its outer edges",
    "pair.centroid" => "gate centroids of a pair's halves, or of a mirror's reference and output, more than 5 nm apart in x or y",
    "ring.broken" => "a ring's well, implant or Metal1 strip interrupted, an Activ gap wider than 0.48 um, or a row's ring not closed",
    "ring.net" => "a ptap band not on VSUB, an NWell band not on VNW, or a ring tied to a net outside upclat_endcap_tie",
    "via.single" => "a Metal1-Metal2 or Metal2-Metal3 joint made by one via"
  }

  CENTROID_LIMIT = 0.005
  ACTIV_GAP_LIMIT = 0.48
  TIE_CELL = "upclat_endcap_tie"
  RIGHT_CAP = "upclat_endcap"
  RAIL_TIES = { "VSUB" => "VSS", "VNW" => "VDD" }
  MOS_MODELS = %w[sg13_lv_nmos sg13_lv_pmos]

  Marker = Struct.new(:rule, :box, :text)
  CdlDevice = Struct.new(:name, :model, :drain, :gate, :source, :bulk, :width, :length, :fingers) do
    # A dummy has its gate and an outer diffusion on the body; a device held off by its gate alone is active
    def dummy?
      gate == bulk && (source == bulk || drain == bulk)
    end

    def finger_width
      width / fingers
    end
  end
  Finger = Struct.new(:id, :model, :gate, :ends, :bulk, :box, :area, :centre, :width, :length, :device) do
    def dummy
      gate == bulk && ends.include?(bulk)
    end
  end

  # Read numbers with SPICE scale factors
  SCALE = { "t" => 1e12, "g" => 1e9, "meg" => 1e6, "k" => 1e3, "m" => 1e-3, "u" => 1e-6, "n" => 1e-9,
            "p" => 1e-12, "f" => 1e-15, "a" => 1e-18 }

  def self.number(text, where)
    match = /\A([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\z/i.match(text)
    raise Unable, "#{where}: #{text.inspect} is not a number" unless match
    match[1].to_f * SCALE.fetch(match[2].to_s.downcase, 1.0)
  end

  # Read one flat subcircuit of a CDL file
  def self.read_cdl(path, name)
    raise Unable, "no CDL #{path} for #{name}" unless File.file?(path)
    text = File.binread(path)
    raise Unable, "#{path} is not a text netlist" if text.include?("\0") || !text.force_encoding("UTF-8").valid_encoding?

    # Join continuation lines
    lines = []
    text.lines.each_with_index do |line, index|
      line = line.strip
      next if line.empty? || line.start_with?("*")
      if line.start_with?("+")
        raise Unable, "#{path} line #{index + 1}: a continuation line with nothing before it" if lines.empty?
        lines.last[1] << " " << line[1..]
      else
        lines << [index + 1, line.dup]
      end
    end

    ports = nil
    devices = []
    inside = false
    lines.each do |number, line|
      where = "#{path} line #{number}"
      words = line.split
      keyword = words.first.downcase
      if keyword == ".subckt"
        raise Unable, "#{where}: .subckt inside .subckt" if inside
        raise Unable, "#{where}: .subckt without a name" if words.size < 2
        inside = words[1].downcase == name.downcase
        if inside
          raise Unable, "#{where}: a second .subckt #{words[1]}" if ports
          ports = words[2..].reject { |word| word.include?("=") }
        end
      elsif keyword == ".ends"
        inside = false
      elsif !inside || keyword.start_with?(".")
        next
      elsif keyword.start_with?("m")
        raise Unable, "#{where}: a transistor needs four nodes and a model" if words.size < 6
        model = words[5]
        raise Unable, "#{where}: #{words[0]} is a #{model}, which the deck does not extract" unless MOS_MODELS.include?(model.downcase)
        values = {}
        words[6..].each do |word|
          key, value = word.split("=", 2)
          raise Unable, "#{where}: #{word.inspect} is not a key=value parameter" if value.nil? || value.empty?
          values[key.downcase] = value
        end
        %w[w l].each { |key| raise Unable, "#{where}: #{words[0]} has no #{key}" unless values[key] }
        multiplier = number(values.fetch("m", "1"), where).round
        fingers = number(values.fetch("ng", "1"), where).round * multiplier
        raise Unable, "#{where}: #{words[0]} has no fingers" if fingers < 1
        devices << CdlDevice.new(words[0], model.downcase, words[1], words[2], words[3], words[4],
                                 number(values["w"], where) * 1e6 * multiplier, number(values["l"], where) * 1e6,
                                 fingers)
      elsif keyword.start_with?("x")
        raise Unable, "#{where}: #{words[0]} is a subcircuit instance; the deck reads flat cells only"
      elsif !keyword.match?(/\A[rcdlqjkvie]/)
        raise Unable, "#{where}: cannot read #{line[0, 40].inspect}"
      end
    end
    raise Unable, "#{path} has no .subckt #{name}" unless ports
    raise Unable, "#{path}: .subckt #{name} has no .ends" if inside
    [ports, devices]
  end

  # Build the comparer's view of the CDL
  def self.schematic_netlist(name, ports, devices)
    netlist = RBA::Netlist.new
    classes = {}
    MOS_MODELS.each do |model|
      device_class = RBA::DeviceClassMOS4Transistor.new
      device_class.name = model
      netlist.add(device_class)
      classes[model] = device_class
    end
    circuit = RBA::Circuit.new
    circuit.name = name
    netlist.add(circuit)
    nets = {}
    net = lambda { |label| nets[label] ||= circuit.create_net(label) }
    ports.each { |port| circuit.connect_pin(circuit.create_pin(port), net.call(port)) }
    devices.each do |device|
      element = circuit.create_device(classes[device.model], device.name)
      { "D" => device.drain, "G" => device.gate, "S" => device.source, "B" => device.bulk }.each do |terminal, label|
        element.connect_terminal(terminal, net.call(label))
      end
      element.set_parameter("W", device.width)
      element.set_parameter("L", device.length)
    end
    netlist.combine_devices
    netlist
  end

  # Map layout nets to CDL nets
  def self.net_names(layout_netlist, schematic)
    copy = layout_netlist.dup
    copy.make_top_level_pins
    copy.combine_devices
    copy.purge_nets
    comparer = RBA::NetlistComparer.new
    reference = RBA::NetlistCrossReference.new
    comparer.compare(copy, schematic, reference)
    names = {}
    reference.each_circuit_pair do |circuits|
      reference.each_net_pair(circuits) do |nets|
        names[nets.first.cluster_id] = nets.second.name if nets.first && nets.second
      end
    end
    names
  end

  # Give each layout finger its CDL device
  def self.assign(fingers, devices, names)
    taken = Hash.new(0)
    fingers.each do |finger|
      gate = names[finger.gate]
      ends = finger.ends.map { |id| names[id] }
      next if gate.nil? || ends.include?(nil)
      candidates = devices.select do |device|
        device.model == finger.model && device.gate == gate && [device.drain, device.source].sort == ends.sort &&
          (device.length - finger.length).abs < 0.0015 && (device.finger_width - finger.width).abs < 0.0015
      end
      device = candidates.min_by { |candidate| taken[candidate.name] }
      next unless device
      taken[device.name] += 1
      finger.device = device
    end
  end

  # Find differential pairs and mirrors in the CDL
  def self.roles(devices)
    active = devices.reject { |device| device.dummy? || device.drain == device.source }
    pairs = active.group_by { |device| [device.model, device.source, device.width.round(4), device.length.round(4), device.fingers] }
                  .values.select do |group|
      group.size == 2 && group[0].gate != group[1].gate && group[0].drain != group[1].drain
    end
    mirrors = []
    active.select { |device| device.drain == device.gate }.each do |reference|
      active.each do |output|
        next if output.equal?(reference) || output.drain == output.gate
        next unless output.model == reference.model && output.gate == reference.gate && output.source == reference.source
        next unless (output.finger_width - reference.finger_width).abs < 0.0015 && (output.length - reference.length).abs < 0.0015
        mirrors << [reference, output]
      end
    end
    [pairs, mirrors]
  end

  # Centre of a polygon's area
  def self.polygon_centre(polygon)
    points = polygon.each_point_hull.to_a
    twice_area = x = y = 0.0
    points.each_with_index do |point, k|
      following = points[(k + 1) % points.size]
      cross = point.x.to_f * following.y - following.x.to_f * point.y
      twice_area += cross
      x += (point.x + following.x) * cross
      y += (point.y + following.y) * cross
    end
    [x / (3 * twice_area), y / (3 * twice_area), twice_area.abs / 2]
  end

  # Area-weighted gate centroid of some fingers, in um
  def self.centroid(fingers)
    area = fingers.sum(&:area)
    [fingers.sum { |finger| finger.centre[0] * finger.area } / area, fingers.sum { |finger| finger.centre[1] * finger.area } / area]
  end

  def self.box_around(fingers)
    fingers.map(&:box).reduce { |all, box| all + box }
  end

  # Measure a pair's or mirror's centroids
  def self.judge_centroids(label, first, second, cell)
    a, b = centroid(first), centroid(second)
    dx, dy = [b[0] - a[0], b[1] - a[1]].map { |value| value.abs < 1e-9 ? 0.0 : value }
    puts format("qa: %s: %s: centroids (%.4f, %.4f) and (%.4f, %.4f) um, apart by %.1f nm in x and %.1f nm in y",
                cell, label, *a, *b, dx * 1000, dy * 1000)
    return [] if dx.abs <= CENTROID_LIMIT + 1e-9 && dy.abs <= CENTROID_LIMIT + 1e-9
    [Marker.new("pair.centroid", box_around(first + second),
                format("%s: gate centroids apart by %.1f nm in x and %.1f nm in y (limit 5 nm)", label, dx * 1000, dy * 1000))]
  end

  # Look for a dummy at each outer edge of a pair
  def self.judge_dummies(label, pair_fingers, all_fingers, islands)
    island_of = lambda do |finger|
      islands.index { |island| island.inside?(finger.box.center) }
    end
    markers = []
    sorted = pair_fingers.sort_by { |finger| finger.centre[0] }
    [[sorted.first, -1, "left"], [sorted.last, 1, "right"]].each do |outer, direction, side|
      island = island_of.call(outer)
      row = all_fingers.select do |finger|
        island_of.call(finger) == island && finger.box.bottom < outer.box.top && finger.box.top > outer.box.bottom
      end
      row = row.sort_by { |finger| finger.centre[0] }
      place = row.index(outer) + direction
      neighbour = row[place] if place >= 0
      if neighbour.nil?
        markers << Marker.new("pair.dummy", outer.box, "#{label} has no dummy finger at its #{side} edge")
      elsif !neighbour.dummy
        owner = neighbour.device ? neighbour.device.name : "a transistor"
        markers << Marker.new("pair.dummy", outer.box,
                              "#{label} has no dummy finger at its #{side} edge; the finger beside it belongs to #{owner}")
      end
    end
    markers
  end

  def self.count(number, noun)
    "#{number} #{noun}#{number == 1 ? '' : 's'}"
  end

  # Judge every pair and mirror of a cell
  def self.judge_devices(cell, netlist, l2n, cdl, activ, dbu)
    ports, devices = read_cdl(cdl, cell)
    circuit = netlist.circuit_by_name(cell) or raise Unable, "the extracted layout has no circuit #{cell}"

    # Collect the layout's fingers
    fingers = []
    circuit.each_device do |device|
      model = device.device_class.name
      next unless MOS_MODELS.include?(model)
      nets = %w[S G D B].map { |terminal| device.net_for_terminal(device.device_class.terminal_id(terminal)) }
      raise Unable, "a #{model} finger at #{device.trans.disp} has an open terminal" if nets.include?(nil)
      reference = nets[1].each_terminal.find { |terminal| terminal.device.id == device.id && terminal.terminal_id == device.device_class.terminal_id("G") }
      gate = RBA::Region.new
      l2n.shapes_of_terminal(reference).each_value { |region| gate += region }
      gate.merge
      x = y = area = 0.0
      gate.each do |polygon|
        cx, cy, piece = polygon_centre(polygon)
        x += cx * piece
        y += cy * piece
        area += piece
      end
      raise Unable, "a #{model} finger at #{device.trans.disp} has no gate shape" if area <= 0
      fingers << Finger.new(device.id, model, nets[1].cluster_id, [nets[0].cluster_id, nets[2].cluster_id], nets[3].cluster_id,
                            gate.bbox.to_dtype(dbu), area * dbu * dbu, [x / area * dbu, y / area * dbu],
                            device.parameter("W"), device.parameter("L"), nil)
    end

    # Match them to the CDL's devices
    names = net_names(netlist, schematic_netlist(cell, ports, devices))
    assign(fingers, devices, names)
    pairs, mirrors = roles(devices)
    puts "qa: #{cell}: #{count(fingers.size, 'transistor finger')}; #{count(pairs.size, 'pair')} and #{count(mirrors.size, 'mirror')} in #{cdl}"

    strays = fingers.select { |finger| finger.device.nil? && !finger.dummy }
    unless strays.empty?
      place = strays.first.centre.map { |value| format("%.3f", value) }.join(", ")
      raise Unable, "#{strays.size} transistor fingers of the layout match no device of #{cdl} (the first at #{place} um), " \
                    "so its pairs and mirrors can't be judged"
    end
    of = lambda do |device|
      found = fingers.select { |finger| finger.device.equal?(device) }
      raise Unable, "#{device.name} of #{cdl} has #{found.size} of its #{device.fingers} fingers in the layout" if found.size != device.fingers
      found
    end

    # Judge pairs and mirrors
    islands = activ.merged.each.to_a.map { |polygon| polygon.to_dtype(dbu) }
    markers = []
    pairs.each do |first, second|
      label = "pair #{first.name}/#{second.name}"
      markers += judge_dummies(label, of.call(first) + of.call(second), fingers, islands)
      markers += judge_centroids(label, of.call(first), of.call(second), cell)
    end
    mirrors.each do |reference, output|
      markers += judge_centroids("mirror #{reference.name}/#{output.name}", of.call(reference), of.call(output), cell)
    end
    markers
  end

  # Give the x intervals where a layer covers a window from bottom to top
  def self.full_columns(layer, window, dbu)
    missing = (RBA::Region.new(window) - (layer & RBA::Region.new(window))).merged
    blocked = RBA::Region.new
    missing.each { |piece| blocked.insert(RBA::Box.new(piece.bbox.left, window.bottom, piece.bbox.right, window.top)) }
    (RBA::Region.new(window) - blocked).merged.each.map { |piece| [piece.bbox.left, piece.bbox.right] }.sort
  end

  # Give the x intervals of a window that no shape of a layer crosses
  def self.gaps(layer, window)
    shadow = RBA::Region.new
    (layer & RBA::Region.new(window)).merged.each do |piece|
      shadow.insert(RBA::Box.new(piece.bbox.left, window.bottom, piece.bbox.right, window.top))
    end
    (RBA::Region.new(window) - shadow).merged.each.map { |piece| piece.bbox }.sort_by(&:left)
  end

  # Judge the rings' well, implant, Activ and Metal1 strips
  # ends holds [left x, right x, expect a closure] for each end of the span, in dbu. Gives the markers and the
  # span of each ring's strip between its closures.
  def self.judge_rings(rings, layers, ends, dbu)
    markers = []
    ranges = {}
    um = lambda { |value| (value / dbu).round }
    span = [ends[0][0], ends[1][1]]
    rings.each do |ring|
      ring[:strips].each do |key, layer_name|
        region = layers.fetch(layer_name)
        low, high = ring[:lower][key], ring[:upper][key]

        # Find the innermost closure at each closed end
        # The outer ring's closing strip also spans the inner ring's bands, so a closure counts only nearest the cell.
        from, to = span
        [[ends[0], :left], [ends[1], :right]].each do |(left, right, closed), side|
          next unless closed
          window = RBA::Box.new(left, um.call(low[0]), right, um.call(high[1]))
          columns = full_columns(region, window, dbu)
          if columns.empty?
            markers << Marker.new("ring.broken", window.to_dtype(dbu),
                                  "the #{ring[:name]} is not closed by #{layer_name} at the #{side} end")
          elsif side == :left
            from = columns.last[0]
          else
            to = columns.first[1]
          end
        end
        ranges[[ring[:name], layer_name]] = [from, to]
        next if to <= from

        # Follow both bands between the closures
        [ring[:lower], ring[:upper]].each do |band|
          window = RBA::Box.new(from, um.call(band[key][0]), to, um.call(band[key][1]))
          if layer_name == "Activ"
            limit = um.call(ACTIV_GAP_LIMIT)
            gaps(region, window).each do |gap|
              open_side = (gap.left == span[0] && !ends[0][2]) || (gap.right == span[1] && !ends[1][2])
              width = gap.width * (open_side ? 2 : 1)
              next if width <= limit
              text =
                if open_side
                  format("the %s band's Activ stops %.3f um short of the cell's side, so an abutted row would leave a gap wider than %.2f um",
                         band["name"], gap.width * dbu, ACTIV_GAP_LIMIT)
                else
                  format("the %s band's Activ has a gap of %.3f um (limit %.2f um)", band["name"], gap.width * dbu, ACTIV_GAP_LIMIT)
                end
              markers << Marker.new("ring.broken", gap.to_dtype(dbu), text)
            end
          else
            (RBA::Region.new(window) - region).merged.each do |piece|
              box = piece.bbox
              markers << Marker.new("ring.broken", box.to_dtype(dbu),
                                    format("the %s band's %s is interrupted from x %.3f to %.3f um", band["name"], layer_name,
                                           box.left * dbu, box.right * dbu))
            end
          end
        end
      end
    end
    [markers, ranges]
  end

  # Judge the nets of the ring bands
  # In a lone cell a band piece that carries no label but reaches a side is joined by its neighbours in a row,
  # so it is left to the row.
  def self.judge_ring_nets(rings, ranges, probes, l2n, texts, sides, tie_cell, dbu)
    labels = Hash.new { |hash, key| hash[key] = Set.new }
    texts.each do |layer_name, shapes|
      shapes.each do |text|
        net = l2n.probe_net(probes.fetch(layer_name), RBA::DPoint.new(text.x * dbu, text.y * dbu))
        labels[net.cluster_id] << text.string if net
      end
    end

    markers = []
    notes = []
    seen = Set.new
    rings.each do |ring|
      expected = ring[:net]
      allowed = Set.new([expected])
      allowed << RAIL_TIES[expected] if tie_cell
      [ring[:lower], ring[:upper]].each do |band|
        ring[:strips].each do |key, layer_name|
          next unless probes.key?(layer_name)
          from, to = ranges.fetch([ring[:name], layer_name])
          next if to <= from
          window = RBA::Region.new(RBA::Box.new(from, (band[key][0] / dbu).round, to, (band[key][1] / dbu).round))
          (probes[layer_name] & window).merged.each do |piece|
            point = piece.bbox.center
            point = piece.each_point_hull.first unless piece.inside?(point)
            net = l2n.probe_net(probes[layer_name], RBA::DPoint.new(point.x * dbu, point.y * dbu))
            next unless net
            next unless seen.add?([band["name"], net.cluster_id])
            found = labels[net.cluster_id]
            tap = band["tap"] == "ptap" ? "ptap" : "NWell"
            if found.empty? && sides && (piece.bbox.left <= sides[0] || piece.bbox.right >= sides[1])
              notes << "the #{band['name']} band's #{layer_name} carries no label and reaches the cell's side, so the row judges its net"
            elsif !found.include?(expected)
              names = found.empty? ? "no labelled net" : found.to_a.sort.join(", ")
              markers << Marker.new("ring.net", piece.bbox.to_dtype(dbu),
                                    "the #{band['name']} #{tap} band is not on #{expected} (its #{layer_name} is on #{names})")
            elsif !(found - allowed).empty?
              others = (found - allowed).to_a.sort.join(", ")
              where = tie_cell ? "" : " outside #{TIE_CELL}"
              markers << Marker.new("ring.net", piece.bbox.to_dtype(dbu),
                                    "the #{band['name']} #{tap} band (#{expected}) is tied to #{others}#{where}")
            end
          end
        end
      end
    end
    [markers, notes]
  end

  # Count the vias of every joint between two metal shapes
  def self.judge_vias(stack, dbu)
    markers = []
    joints = 0
    stack.each do |lower_name, lower, via_name, vias, upper_name, upper|
      lower_pieces = lower.merged.each.to_a
      upper_pieces = upper.merged.each.to_a
      counts = Hash.new { |hash, key| hash[key] = [] }
      vias.merged.each do |via|
        centre = via.bbox.center
        below = lower_pieces.index { |piece| piece.bbox.contains?(centre) && piece.inside?(centre) }
        above = upper_pieces.index { |piece| piece.bbox.contains?(centre) && piece.inside?(centre) }
        counts[[below, above]] << via if below && above
      end
      joints += counts.size
      counts.each_value do |cuts|
        next if cuts.size > 1
        markers << Marker.new("via.single", cuts.first.bbox.to_dtype(dbu),
                              "#{via_name} joins #{lower_name} and #{upper_name} with a single via")
      end
    end
    [markers, joints]
  end
end

# Read the options
gds = $gds
report_path = $report
cdl = $cdl
row_mode = %w[1 true yes].include?($row.to_s.downcase)
template_path = $template || "layout/template.yaml"
name = $cell
status = 0

begin
  raise UpclatQA::Unable, "give the layout with -rd gds=PATH" unless gds
  raise UpclatQA::Unable, "give the report database with -rd report=PATH" unless report_path
  raise UpclatQA::Unable, "no GDS #{gds}" unless File.file?(gds)
  raise UpclatQA::Unable, "no template #{template_path}" unless File.file?(template_path)
  template = YAML.safe_load(File.read(template_path))

  # Check that the GDS reads
  layout = RBA::Layout.new
  begin
    layout.read(gds)
  rescue StandardError => error
    raise UpclatQA::Unable, "#{gds} cannot be read as a layout (#{error.message.lines.first.to_s.strip})"
  end
  tops = layout.top_cells
  raise UpclatQA::Unable, "#{gds} holds no cell" if tops.empty?
  if name
    raise UpclatQA::Unable, "#{gds} has no cell #{name}" unless layout.cell(name)
  else
    raise UpclatQA::Unable, "#{gds} has #{tops.size} top cells; name one with -rd cell=NAME" if tops.size > 1
    name = tops.first.name
  end
  raise UpclatQA::Unable, "give the CDL with -rd cdl=PATH" unless cdl || row_mode
  puts "qa: #{name}: reading #{gds}"

  verbose(false)
  deep
  source(gds, name)
  dbu = source.layout.dbu
  layer_numbers = template.fetch("layers")
  get = lambda do |layer_name|
    numbers = layer_numbers[layer_name] or raise UpclatQA::Unable, "#{template_path} names no layer #{layer_name}"
    layer_name.end_with?(".label") ? labels(*numbers) : input(*numbers)
  end

  # Find the cell's extent, or the row's cells
  boundary_index = source.layout.find_layer(*layer_numbers.fetch("prBoundary"))
  top = source.cell_obj
  placed = []
  if row_mode
    top.each_inst do |instance|
      box = boundary_index ? instance.cell.bbox_per_layer(boundary_index) : RBA::Box.new
      raise UpclatQA::Unable, "#{instance.cell.name} in the row has no prBoundary" if box.empty?
      placed << [instance.cell.name, box.transformed(instance.cplx_trans)]
    end
    raise UpclatQA::Unable, "the row #{name} places no cells" if placed.empty?
    placed.sort_by! { |_, box| box.left }
    extent_box = placed.map(&:last).reduce { |all, box| all + box }
  else
    extent_box = boundary_index ? top.bbox_per_layer(boundary_index) : RBA::Box.new
    raise UpclatQA::Unable, "#{name} has no prBoundary" if extent_box.empty?
  end

  # Read the layers
  activ, poly, cont, psd, nwell = %w[Activ GatPoly Cont pSD NWell].map { |layer_name| get.call(layer_name) }
  metal1, via1, metal2, via2, metal3 = %w[Metal1 Via1 Metal2 Via2 Metal3].map { |layer_name| get.call(layer_name) }
  polyres = get.call("PolyRes")
  texts = %w[Metal1 Metal2 Metal3].map { |layer_name| [layer_name, get.call("#{layer_name}.label")] }

  # Leave out the tie cap when judging a row's ring nets
  excluded = extent(UpclatQA::TIE_CELL) if row_mode
  trim = lambda { |layer| row_mode ? layer - excluded : layer }
  nwell_net, activ_net, poly_net, cont_net = [nwell, activ, poly, cont].map(&trim)
  metal1_net, via1_net, metal2_net, via2_net, metal3_net = [metal1, via1, metal2, via2, metal3].map(&trim)

  # Derive devices and taps
  chip = extent.sized(1.um)
  pwell = chip - nwell_net
  poly_conductor = poly_net - polyres
  nactiv = activ_net - psd
  pactiv = activ_net & psd
  gate = poly_conductor & activ_net
  ngate = (gate & nactiv) - nwell_net
  pgate = gate & pactiv & nwell_net
  nsd = (nactiv - nwell_net).interacting(ngate) - ngate
  psd_fet = (pactiv & nwell_net).interacting(pgate) - pgate
  ptap = pactiv - nwell_net
  ntap = nactiv & nwell_net

  # Connect the conductors
  connect(pwell, ptap)
  connect(nwell_net, ntap)
  [ntap, ptap, poly_conductor, nsd, psd_fet].each { |layer| connect(layer, cont_net) }
  connect(cont_net, metal1_net)
  connect(metal1_net, via1_net)
  connect(via1_net, metal2_net)
  connect(metal2_net, via2_net)
  connect(via2_net, metal3_net)
  conductors = { "Metal1" => metal1_net, "Metal2" => metal2_net, "Metal3" => metal3_net }
  texts.each { |layer_name, text_layer| connect(conductors[layer_name], text_layer) }
  extract_devices(mos4("sg13_lv_nmos"), { "SD" => nsd, "G" => ngate, "tG" => poly_conductor, "W" => pwell })
  extract_devices(mos4("sg13_lv_pmos"), { "SD" => psd_fet, "G" => pgate, "tG" => poly_conductor, "W" => nwell_net })
  extracted = netlist
  l2n = l2n_data

  # Describe the rings from the template
  bands = template.fetch("rings").fetch("bands")
  rings = bands.group_by { |band| band["net"] }.map do |net, pair|
    lower, upper = pair.sort_by { |band| band["activ"][0] }
    tap = lower["tap"]
    strips = tap == "ntap" ? { "well" => "NWell", "activ" => "Activ", "metal1" => "Metal1" } :
                             { "implant" => "pSD", "activ" => "Activ", "metal1" => "Metal1" }
    { name: "#{tap == 'ntap' ? 'outer' : 'inner'} ring (#{net})", net: net, lower: lower, upper: upper, strips: strips }
  end
  markers = []
  problems = []

  # Judge the rings
  ring_layers = { "NWell" => nwell.data, "pSD" => psd.data, "Activ" => activ.data, "Metal1" => metal1.data }
  if row_mode
    first, last = placed.first, placed.last
    ends = [[first[1].left, first[1].right, true], [last[1].left, last[1].right, true]]
    if first[0] != UpclatQA::TIE_CELL || last[0] != UpclatQA::RIGHT_CAP
      markers << UpclatQA::Marker.new("ring.broken", extent_box.to_dtype(dbu),
                                      "the row runs from #{first[0]} to #{last[0]}, not from #{UpclatQA::TIE_CELL} to #{UpclatQA::RIGHT_CAP}")
    end
  else
    left_cap = name == UpclatQA::TIE_CELL
    right_cap = name == UpclatQA::RIGHT_CAP
    ends = [[extent_box.left, extent_box.right, left_cap], [extent_box.left, extent_box.right, right_cap]]
  end
  ring_markers, ranges = UpclatQA.judge_rings(rings, ring_layers, ends, dbu)
  markers += ring_markers

  label_shapes = texts.map { |layer_name, text_layer| [layer_name, text_layer.data.each.to_a] }
  probes = { "NWell" => nwell_net.data, "Activ" => activ_net.data }.merge(conductors.transform_values(&:data))
  sides = row_mode ? nil : [extent_box.left, extent_box.right]
  net_markers, notes = UpclatQA.judge_ring_nets(rings, ranges, probes, l2n, label_shapes, sides,
                                                !row_mode && name == UpclatQA::TIE_CELL, dbu)
  markers += net_markers
  notes.each { |note| puts "qa: #{name}: note: #{note}" }
  puts "qa: #{name}: #{rings.size} rings of #{bands.size} bands judged"

  # Judge the via joints
  via_markers, joints = UpclatQA.judge_vias([["Metal1", metal1.data, "Via1", via1.data, "Metal2", metal2.data],
                                             ["Metal2", metal2.data, "Via2", via2.data, "Metal3", metal3.data]], dbu)
  markers += via_markers
  puts "qa: #{name}: #{UpclatQA.count(joints, 'via joint')} judged"

  # Judge pairs and mirrors of a lone cell
  if row_mode
    puts "qa: #{name}: pairs and mirrors are judged in each leaf, not in the row"
  else
    begin
      markers += UpclatQA.judge_devices(name, extracted, l2n, cdl, activ.data, dbu)
    rescue UpclatQA::Unable => error
      problems << "pair.dummy and pair.centroid can't run: #{error.message}"
    end
  end

  # Write the report database
  database = RBA::ReportDatabase.new("UPCLAT QA of #{name}")
  database.top_cell_name = name
  database.original_file = gds
  report_cell = database.create_cell(name)
  categories = UpclatQA::RULES.to_h do |rule, description|
    category = database.create_category(rule)
    category.description = description
    [rule, category]
  end
  unless problems.empty?
    category = database.create_category("qa.unable")
    category.description = "checks that could not run"
    problems.each do |problem|
      item = database.create_item(report_cell.rdb_id, category.rdb_id)
      item.add_value(problem)
    end
  end

  # Name the row's cell at each marker
  markers.each do |marker|
    if row_mode
      centre = marker.box.center
      owner = placed.find { |_, box| box.to_dtype(dbu).contains?(centre) }
      marker.text = "in #{owner[0]}: #{marker.text}" if owner
    end
    item = database.create_item(report_cell.rdb_id, categories.fetch(marker.rule).rdb_id)
    item.add_value(marker.box)
    item.add_value(marker.text)
  end
  database.save(report_path)

  # Print the verdict
  markers.each do |marker|
    centre = marker.box.center
    puts format("qa: %s: %s at (%.3f, %.3f) um: %s", name, marker.rule, centre.x, centre.y, marker.text)
  end
  problems.each { |problem| puts "qa: #{name}: #{problem}" }
  counts = markers.group_by(&:rule).map { |rule, found| "#{rule} #{found.size}" }.join(", ")
  if !problems.empty?
    puts "qa: #{name}: FAIL, #{UpclatQA.count(problems.size, 'check')} could not run#{markers.empty? ? '' : ", #{UpclatQA.count(markers.size, 'marker')} (#{counts})"}; report #{report_path}"
    status = 2
  elsif !markers.empty?
    puts "qa: #{name}: FAIL, #{UpclatQA.count(markers.size, 'marker')} (#{counts}); report #{report_path}"
    status = 1
  else
    puts "qa: #{name}: pass"
  end
rescue UpclatQA::Unable => error
  puts "qa: #{name || gds}: FAIL, can't run: #{error.message}"
  status = 2
rescue StandardError => error
  puts "qa: #{name || gds}: FAIL, the deck stopped: #{error.class}: #{error.message}"
  error.backtrace.first(5).each { |line| puts "qa:   #{line}" }
  status = 2
end
exit(status) if status != 0
]]></text>
</klayout-macro>
