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
    "ring.net" => "a ptap band not on VSUB, an NWell band not on VNW, or a band joined to another net (to a rail outside upclat_endcap_tie)",
    "via.single" => "a Metal1-Metal2 or Metal2-Metal3 landing with one via"
  }

  CENTROID_LIMIT = 0.005
  ACTIV_GAP_LIMIT = 0.48
  TIE_CELL = "upclat_endcap_tie"
  RIGHT_CAP = "upclat_endcap"
  RAIL_TIES = { "VSUB" => "VSS", "VNW" => "VDD" }
  MOS_MODELS = %w[sg13_lv_nmos sg13_lv_pmos]

  STACK = %w[Cont Metal1 Via1 Metal2 Via2 Metal3]
  WELLS = %w[pwell nwell]
  PROBE_ORDER = %w[Metal1 Metal2 Metal3 Cont Via1 Via2 poly nsd psd ptap ntap nwell pwell]

  Marker = Struct.new(:rule, :box, :text)
  Extraction = Struct.new(:l2n, :circuit, :layers, :labels, :texts)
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

  # Pick a point inside a polygon
  def self.inner_point(polygon)
    centre = polygon.bbox.center
    return centre if polygon.inside?(centre)
    polygon.decompose_trapezoids.each do |piece|
      centre = piece.bbox.center
      return centre if piece.inside?(centre)
    end
    polygon.each_point_hull.first
  end

  # Extract one flat netlist of the conductors and MOS fingers
  # layers holds flat regions by template layer name and texts the labels of each metal layer.
  def self.extract_flat(name, dbu, layers, texts, chip)
    l2n = RBA::LayoutToNetlist.new(name, dbu)
    nwell = layers.fetch("NWell").dup
    activ = layers.fetch("Activ")
    poly = layers.fetch("GatPoly") - layers.fetch("PolyRes")
    nactiv = activ - layers.fetch("pSD")
    pactiv = activ & layers.fetch("pSD")
    gate = poly & activ
    ngate = (gate & nactiv) - nwell
    pgate = gate & pactiv & nwell
    conductors = { "pwell" => chip - nwell, "nwell" => nwell, "ptap" => pactiv - nwell, "ntap" => nactiv & nwell,
                   "poly" => poly, "nsd" => (nactiv - nwell).interacting(ngate) - ngate,
                   "psd" => (pactiv & nwell).interacting(pgate) - pgate }
    STACK.each { |layer_name| conductors[layer_name] = layers.fetch(layer_name).dup }
    conductors.each { |layer_name, region| l2n.register(region, layer_name) }
    l2n.register(ngate, "ngate")
    l2n.register(pgate, "pgate")

    # Connect the conductors
    conductors.each_value { |region| l2n.connect(region) }
    l2n.connect(conductors["pwell"], conductors["ptap"])
    l2n.connect(conductors["nwell"], conductors["ntap"])
    %w[ptap ntap poly nsd psd].each { |layer_name| l2n.connect(conductors[layer_name], conductors["Cont"]) }
    STACK.each_cons(2) { |lower, upper| l2n.connect(conductors[lower], conductors[upper]) }

    # Extract the fingers and the nets
    l2n.extract_devices(RBA::DeviceExtractorMOS4Transistor.new("sg13_lv_nmos"),
                        { "SD" => conductors["nsd"], "G" => ngate, "tG" => poly, "W" => conductors["pwell"] })
    l2n.extract_devices(RBA::DeviceExtractorMOS4Transistor.new("sg13_lv_pmos"),
                        { "SD" => conductors["psd"], "G" => pgate, "tG" => poly, "W" => nwell })
    l2n.extract_netlist
    circuit = l2n.netlist.circuit_by_name(name) or raise Unable, "the flat extraction of #{name} gives no circuit"

    # Give each net its labels
    labels = Hash.new { |hash, key| hash[key] = Set.new }
    located = []
    texts.each do |layer_name, shapes|
      shapes.each do |text|
        point = RBA::Point.new(text.x, text.y)
        net = l2n.probe_net(conductors.fetch(layer_name), point)
        labels[net.cluster_id] << text.string if net
        located << [layer_name, text.string, point, net && net.cluster_id]
      end
    end
    Extraction.new(l2n, circuit, conductors, labels, located)
  end

  # Collect each band's own strips and the cuts on them
  # The x span of each strip is the one between the ring's closures, so that a closure of the other ring stays.
  def self.band_strips(rings, ranges, layers, dbu)
    um = lambda { |value| (value / dbu).round }
    strips = {}
    rings.each do |ring|
      [ring[:lower], ring[:upper]].each do |band|
        strip = {}
        { "metal1" => "Metal1", "activ" => "Activ" }.each do |key, layer_name|
          from, to = ranges.fetch([ring[:name], layer_name])
          window = RBA::Region.new(RBA::Box.new(from, um.call(band[key][0]), to, um.call(band[key][1])))
          strip[layer_name] = to > from ? layers.fetch(layer_name) & window : RBA::Region.new
        end
        strip["Cont"] = layers.fetch("Cont").interacting(strip["Metal1"] + strip["Activ"])
        strip["Via1"] = layers.fetch("Via1").interacting(strip["Metal1"])
        strips[band["name"]] = strip
      end
    end
    strips
  end

  # Give the boxes of the clusters of some pieces
  def self.clusters(pieces, dbu)
    gap = (0.1 / dbu).round
    pieces.sized(gap).merged.each.map { |cluster| pieces.interacting(RBA::Region.new(cluster)).bbox }
  end

  # Judge the nets that the ring bands reach
  # full is the extraction of the layout and cut the one without the bands' strips (band_strips). Each net of cut
  # that lies on a band's net in full is attached to the band. It is foreign when it carries another net's label (a
  # rail's outside the tie cap), holds a source or drain of a finger that is not a dummy, or reaches another ring's
  # strip, and is marked where it meets the band. In a lone cell a band whose net carries no label but reaches a side
  # is joined by its neighbours in a row, so it is left to the row.
  def self.judge_ring_nets(rings, ranges, full, cut, strips, extent, tie_cell, lone, dbu)
    um = lambda { |value| (value / dbu).round }
    markers = []
    notes = []
    bands = rings.flat_map { |ring| [ring[:lower], ring[:upper]] }
    ring_of = bands.to_h { |band| [band["name"], rings.find { |ring| ring[:net] == band["net"] }] }
    tap_name = lambda { |band| band["tap"] == "ptap" ? "ptap" : "NWell" }
    allowed = rings.to_h do |ring|
      [ring[:name], tie_cell ? Set[ring[:net], RAIL_TIES[ring[:net]]] : Set[ring[:net]]]
    end

    reaches_side = lambda do |net|
      full.layers.each_value.any? do |region|
        box = full.l2n.shapes_of_net(net, region, true).bbox
        !box.empty? && (box.left <= extent.left || box.right >= extent.right)
      end
    end

    # Find each band's nets and check that they carry its label
    ids = Hash.new { |hash, key| hash[key] = Set.new }
    seen = Set.new
    rings.each do |ring|
      expected = ring[:net]
      [ring[:lower], ring[:upper]].each do |band|
        ring[:strips].each do |key, layer_name|
          conductor = { "NWell" => "nwell", "Activ" => band["tap"], "Metal1" => "Metal1" }[layer_name]
          next unless conductor
          from, to = ranges.fetch([ring[:name], layer_name])
          next if to <= from
          window = RBA::Region.new(RBA::Box.new(from, um.call(band[key][0]), to, um.call(band[key][1])))
          (full.layers[conductor] & window).each do |piece|
            net = full.l2n.probe_net(full.layers[conductor], inner_point(piece))
            next unless net
            ids[ring[:name]] << net.cluster_id
            next unless seen.add?([band["name"], net.cluster_id])
            found = full.labels.fetch(net.cluster_id, Set.new)
            if found.empty? && lone && reaches_side.call(net)
              notes << "the #{band['name']} band's #{layer_name} is on a net that carries no label and reaches the cell's side, so the row judges it"
            elsif !found.include?(expected)
              names = found.empty? ? "no labelled net" : found.to_a.sort.join(", ")
              markers << Marker.new("ring.net", piece.bbox.to_dtype(dbu),
                                    "the #{band['name']} #{tap_name.call(band)} band is not on #{expected} (its #{layer_name} is on #{names})")
            end
          end
        end
      end
    end
    band_ids = ids.values.reduce(Set.new, :+)

    # Attach the cut nets to the bands' nets
    attached = []
    cut.circuit.each_net do |net|
      polygon = layer_name = nil
      PROBE_ORDER.each do |candidate|
        cut.l2n.shapes_of_net(net, cut.layers[candidate], true).each do |shape|
          polygon = shape
          break
        end
        next unless polygon
        layer_name = candidate
        break
      end
      next unless polygon
      owner = full.l2n.probe_net(full.layers[layer_name], inner_point(polygon))
      raise Unable, "a #{layer_name} shape of the cut extraction lies on no net of the full one" unless owner
      attached << [net, owner.cluster_id] if band_ids.include?(owner.cluster_id)
    end

    # Find the fingers of each cut net
    place_of = lambda { |device| [device.device_class.name, um.call(device.trans.disp.x), um.call(device.trans.disp.y)] }
    ends_of = lambda do |device|
      %w[S G D].map { |terminal| device.net_for_terminal(device.device_class.terminal_id(terminal)) }.map { |net| net && net.cluster_id }
    end
    full_fingers = {}
    full.circuit.each_device { |device| full_fingers[place_of.call(device)] = ends_of.call(device) }
    fingers_on = Hash.new { |hash, key| hash[key] = [] }
    cut.circuit.each_device do |device|
      place = place_of.call(device)
      unless full_fingers.key?(place)
        raise Unable, format("a %s finger at (%.3f, %.3f) um is missing from the full extraction", place[0], place[1] * dbu, place[2] * dbu)
      end
      source, _, drain = ends_of.call(device)
      [source, drain].compact.uniq.each { |id| fingers_on[id] << place }
    end
    dummy = lambda do |place, id|
      source, gate, drain = full_fingers.fetch(place)
      gate == id && (source == id || drain == id)
    end

    # Say where a net meets each band
    rules = bands.to_h do |band|
      strip = strips.fetch(band["name"])
      tap, well = band["tap"] == "ptap" ? %w[ptap pwell] : %w[ntap nwell]
      [band["name"], [["Metal1", strip["Metal1"] + strip["Cont"] + strip["Via1"]], ["Metal2", strip["Via1"]], ["poly", strip["Cont"]],
                      ["nsd", strip["Cont"]], ["psd", strip["Cont"]], [tap, strip["Activ"] + strip["Cont"]], [well, strip["Activ"]]]]
    end
    zones = bands.to_h do |band|
      values = %w[well implant activ metal1].flat_map { |key| band[key] || [] }
      [band["name"], RBA::Region.new(RBA::Box.new(extent.left, um.call(values.min), extent.right, um.call(values.max)))]
    end

    # Judge each attached net
    attached.each do |net, id|
      shapes = Hash.new { |hash, layer_name| hash[layer_name] = cut.l2n.shapes_of_net(net, cut.layers[layer_name], true) }
      joins = {}
      bands.each do |band|
        pieces = RBA::Region.new
        met = false
        rules[band["name"]].each do |layer_name, removed|
          next if removed.is_empty?
          found = shapes[layer_name].interacting(removed)
          next if found.is_empty?
          met = true
          pieces += found unless WELLS.include?(layer_name)
        end
        joins[band["name"]] = pieces & zones[band["name"]] if met
      end

      # Judge it for each ring whose band it meets, or for every ring on its net when it meets none
      judged = rings.select { |ring| [ring[:lower], ring[:upper]].any? { |band| joins.key?(band["name"]) } }
      judged = rings.select { |ring| ids[ring[:name]].include?(id) } if judged.empty?
      judged.each do |ring|
        labels = (cut.labels.fetch(net.cluster_id, Set.new) - allowed[ring[:name]]).to_a.sort
        others = rings.select { |other| other[:net] != ring[:net] && [other[:lower], other[:upper]].any? { |band| joins.key?(band["name"]) } }
        fingers = fingers_on[net.cluster_id].reject { |place| dummy.call(place, id) }
        next if labels.empty? && others.empty? && fingers.empty?

        # Name what the net joins
        joined = labels + others.map { |other| "the #{other[:name]}" }
        if joined.empty?
          _, x, y = fingers.min_by { |place| [place[1], place[2]] }
          kind = cut.labels.fetch(net.cluster_id, Set.new).empty? ? "an unlabelled net" : "a net"
          joined << format("%s with the source/drain of a transistor at (%.3f, %.3f) um", kind, x * dbu, y * dbu)
        end
        rail = !tie_cell && labels.any? { |label| RAIL_TIES.value?(label) }
        tied = "is tied to #{joined.join(', ')}#{rail ? " outside #{TIE_CELL}" : ''}"

        # Mark it where it meets the ring's bands, or at its taps when it meets them through the well alone
        own = [ring[:lower], ring[:upper]].select { |band| joins.key?(band["name"]) && !joins[band["name"]].is_empty? }
        own.each do |band|
          clusters(joins[band["name"]], dbu).each do |box|
            markers << Marker.new("ring.net", box.to_dtype(dbu), "the #{band['name']} #{tap_name.call(band)} band (#{ring[:net]}) #{tied}")
          end
        end
        next unless own.empty?
        spots = shapes[ring[:lower]["tap"]]
        spots = (PROBE_ORDER - WELLS).map { |layer_name| shapes[layer_name] }.reduce(:+) if spots.is_empty?
        spots = WELLS.map { |layer_name| shapes[layer_name] }.reduce(:+) if spots.is_empty?
        markers << Marker.new("ring.net", spots.bbox.to_dtype(dbu), "the #{ring[:name]} #{tied}")
      end
    end

    # Labels of other nets drawn on the Metal1 strips themselves
    full.texts.each do |layer_name, string, point, _|
      next unless layer_name == "Metal1"
      band = bands.find { |candidate| strips[candidate["name"]]["Metal1"].each.any? { |polygon| polygon.inside?(point) } }
      next unless band && !allowed[ring_of[band["name"]][:name]].include?(string)
      box = RBA::Box.new(point, point).enlarged(um.call(0.1), um.call(0.1))
      markers << Marker.new("ring.net", box.to_dtype(dbu),
                            "the #{band['name']} #{tap_name.call(band)} band (#{band['net']}) carries the label #{string} on its own strip")
    end
    [markers, notes, attached.size]
  end

  # Count the vias of every landing, where a lower and an upper metal shape overlap
  def self.judge_vias(stack, dbu)
    markers = []
    joints = 0
    stack.each do |lower_name, lower, via_name, vias, upper_name, upper|
      landings = (lower & upper).merged.each.to_a
      counts = Hash.new { |hash, key| hash[key] = [] }
      vias.merged.each do |via|
        centre = via.bbox.center
        landing = landings.index { |piece| piece.bbox.contains?(centre) && piece.inside?(centre) }
        counts[landing] << via if landing
      end
      joints += counts.size
      counts.each_value do |cuts|
        next if cuts.size > 1
        markers << Marker.new("via.single", cuts.first.bbox.to_dtype(dbu),
                              "#{via_name} joins #{lower_name} and #{upper_name} with a single via at this landing")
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

  dbu = layout.dbu
  top = layout.cell(name)
  layer_numbers = template.fetch("layers")
  layer_index = lambda do |layer_name|
    numbers = layer_numbers[layer_name] or raise UpclatQA::Unable, "#{template_path} names no layer #{layer_name}"
    layout.find_layer(*numbers)
  end

  # Find the cell's extent, or the row's cells
  boundary_index = layer_index.call("prBoundary")
  placed = []
  if row_mode
    top.each_inst do |instance|
      box = boundary_index ? instance.cell.bbox_per_layer(boundary_index) : RBA::Box.new
      raise UpclatQA::Unable, "#{instance.cell.name} in the row has no prBoundary" if box.empty?
      placed << [instance.cell.name, box.transformed(instance.cplx_trans), instance.bbox]
    end
    raise UpclatQA::Unable, "the row #{name} places no cells" if placed.empty?
    placed.sort_by! { |_, box, _| box.left }
    extent_box = placed.map { |entry| entry[1] }.reduce { |all, box| all + box }
  else
    extent_box = boundary_index ? top.bbox_per_layer(boundary_index) : RBA::Box.new
    raise UpclatQA::Unable, "#{name} has no prBoundary" if extent_box.empty?
  end

  # Read the layers flat
  layers = %w[NWell Activ GatPoly PolyRes Cont pSD Metal1 Via1 Metal2 Via2 Metal3].to_h do |layer_name|
    index = layer_index.call(layer_name)
    [layer_name, index ? RBA::Region.new(top.begin_shapes_rec(index)) : RBA::Region.new]
  end
  texts = %w[Metal1 Metal2 Metal3].to_h do |layer_name|
    index = layer_index.call("#{layer_name}.label")
    [layer_name, index ? RBA::Texts.new(top.begin_shapes_rec(index)) : RBA::Texts.new]
  end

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
  ring_markers, ranges = UpclatQA.judge_rings(rings, layers, ends, dbu)
  markers += ring_markers

  # Leave out the tie cap when judging a row's ring nets
  excluded = RBA::Region.new
  placed.each { |cell_name, _, bbox| excluded.insert(bbox) if cell_name == UpclatQA::TIE_CELL }
  net_layers = layers.transform_values { |region| region - excluded }
  chip = RBA::Region.new(top.bbox.enlarged((1.0 / dbu).round, (1.0 / dbu).round)) - excluded

  # Extract the layout twice, whole and without the bands' own strips
  strips = UpclatQA.band_strips(rings, ranges, net_layers, dbu)
  cut_layers = net_layers.dup
  %w[Metal1 Activ Cont Via1].each do |layer_name|
    cut_layers[layer_name] = strips.each_value.reduce(net_layers[layer_name]) { |left, strip| left - strip[layer_name] }
  end
  full = UpclatQA.extract_flat(name, dbu, net_layers, texts, chip)
  cut = UpclatQA.extract_flat(name, dbu, cut_layers, texts, chip)

  net_markers, notes, attached = UpclatQA.judge_ring_nets(rings, ranges, full, cut, strips, extent_box,
                                                          !row_mode && name == UpclatQA::TIE_CELL, !row_mode, dbu)
  markers += net_markers
  notes.each { |note| puts "qa: #{name}: note: #{note}" }
  puts "qa: #{name}: #{rings.size} rings of #{bands.size} bands and #{UpclatQA.count(attached, 'net')} on their nets judged"

  # Judge the via landings
  via_markers, joints = UpclatQA.judge_vias([["Metal1", layers["Metal1"], "Via1", layers["Via1"], "Metal2", layers["Metal2"]],
                                             ["Metal2", layers["Metal2"], "Via2", layers["Via2"], "Metal3", layers["Metal3"]]], dbu)
  markers += via_markers
  puts "qa: #{name}: #{UpclatQA.count(joints, 'via landing')} judged"

  # Judge pairs and mirrors of a lone cell
  if row_mode
    puts "qa: #{name}: pairs and mirrors are judged in each leaf, not in the row"
  else
    begin
      verbose(false)
      deep
      source(gds, name)
      get = lambda do |layer_name|
        numbers = layer_numbers.fetch(layer_name)
        layer_name.end_with?(".label") ? labels(*numbers) : input(*numbers)
      end
      activ, poly, cont, psd, nwell = %w[Activ GatPoly Cont pSD NWell].map { |layer_name| get.call(layer_name) }
      metal1, via1, metal2, via2, metal3 = %w[Metal1 Via1 Metal2 Via2 Metal3].map { |layer_name| get.call(layer_name) }
      polyres = get.call("PolyRes")

      # Derive devices and taps
      pwell = extent.sized(1.um) - nwell
      poly_conductor = poly - polyres
      nactiv = activ - psd
      pactiv = activ & psd
      gate = poly_conductor & activ
      ngate = (gate & nactiv) - nwell
      pgate = gate & pactiv & nwell
      nsd = (nactiv - nwell).interacting(ngate) - ngate
      psd_fet = (pactiv & nwell).interacting(pgate) - pgate
      ptap = pactiv - nwell
      ntap = nactiv & nwell

      # Connect the conductors
      connect(pwell, ptap)
      connect(nwell, ntap)
      [ntap, ptap, poly_conductor, nsd, psd_fet].each { |layer| connect(layer, cont) }
      connect(cont, metal1)
      connect(metal1, via1)
      connect(via1, metal2)
      connect(metal2, via2)
      connect(via2, metal3)
      conductors = { "Metal1" => metal1, "Metal2" => metal2, "Metal3" => metal3 }
      %w[Metal1 Metal2 Metal3].each { |layer_name| connect(conductors[layer_name], get.call("#{layer_name}.label")) }
      extract_devices(mos4("sg13_lv_nmos"), { "SD" => nsd, "G" => ngate, "tG" => poly_conductor, "W" => pwell })
      extract_devices(mos4("sg13_lv_pmos"), { "SD" => psd_fet, "G" => pgate, "tG" => poly_conductor, "W" => nwell })
      markers += UpclatQA.judge_devices(name, netlist, l2n_data, cdl, activ.data, dbu)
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
      owner = placed.find { |_, box, _| box.to_dtype(dbu).contains?(centre) }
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
