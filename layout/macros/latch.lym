<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT CML latch: arrangement and wiring of one latch at an offset, optionally mirrored</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# UPCLAT latch

module Upclat

  # One latch's own coordinates inside a cell
  # A mirrored frame turns the latch about its vertical centre line. Fingers are placed unturned at the mirrored
  # positions, which is exact because every finger is symmetric about its gate.
  class Frame
    attr_reader :drawing, :x0, :width, :mirror

    def initialize(drawing, x0, width, mirror)
      @drawing, @x0, @width, @mirror = drawing, x0, width, mirror
    end

    def x(local)
      @mirror ? @x0 + @width - local : @x0 + local
    end

    def template
      @drawing.template
    end

    def box(name, left, bottom, right, top)
      a, b = x(left), x(right)
      @drawing.box(name, [a, b].min, bottom, [a, b].max, top)
    end

    def via1(local, y, vertical: true)
      @drawing.via1(x(local), y, vertical: vertical)
    end

    def via1_stack(local, y)
      @drawing.via1_stack(x(local), y)
    end

    def via2(local, y)
      @drawing.via2(x(local), y)
    end

    def metal2_strap(local, y1, y2)
      @drawing.metal2_strap(x(local), y1, y2)
    end

    def rail_drop(local, y, rail, jog_y)
      @drawing.rail_drop(x(local), y, rail, jog_y)
    end

    def poly_contact(local, y)
      @drawing.poly_contact(x(local), y)
    end

    def signal_pin(net, local, bottom, top)
      @drawing.signal_pin(net, x(local), bottom, top)
    end

    # Place fingers in local coordinates, then move them into the frame
    def finger_row(names, local, y)
      row = @drawing.finger_row(names, local, y)
      return row if @x0.zero? && !@mirror
      activ_width = @drawing.finger_size(@drawing.finger(*names.first))[0]
      pitch = activ_width - SHARED_OVERLAP
      names.each_with_index do |(device, index), k|
        left = local + k * pitch
        left = @mirror ? x(left + activ_width) : x(left)
        @drawing.finger(device, index).trans = RBA::Trans.new(@drawing.um(left), @drawing.um(y))
      end
      row
    end

    def abba_pair(a, b, dummies, local, y)
      finger_row(@drawing.abba_names(a, b, dummies), local, y)
    end

    # Place a resistor and give its body in local coordinates
    def place_resistor(name, local, y)
      body = @drawing.place_resistor(name, x(local), y)
      return body if @x0.zero? && !@mirror
      half = body.width / 2
      RBA::DBox.new(local - half, body.bottom, local + half, body.top)
    end
  end

  # Gates and columns of an ABBA pair by role
  # In D A B B A D order with n fingers a device, A takes gates 1 + 4g and 4 + 4g, B takes 2 + 4g and 3 + 4g,
  # the sources are the even inner columns, A's drains the columns 1 + 4g and B's the columns 3 + 4g.
  PairRoles = Struct.new(:below, :above, :sources, :a_drains, :b_drains, :last_a)

  def self.pair_roles(row)
    groups = (row.gates.size - 2) / 4
    a_gates = (0...groups).flat_map { |g| [1 + 4 * g, 4 + 4 * g] }
    b_gates = (0...groups).flat_map { |g| [2 + 4 * g, 3 + 4 * g] }
    inner = 1...(row.columns.size - 1)
    PairRoles.new(a_gates + [row.gates.size - 1], [0] + b_gates,
                  inner.select(&:even?), inner.select { |k| k % 4 == 1 }, inner.select { |k| k % 4 == 3 },
                  a_gates.last)
  end

  # Latch with its tail, clock pair, data pair, hold pair and loads from left to right
  class Latch
    WIDTH = 26.40

    # Columns from left to right
    VBN_X = 0.72
    TAIL_X, TAIL_Y = 1.20, 2.54
    CK_X = 5.52
    PAIR_Y = 4.04
    CLOCK_X = 5.84
    CKN_X = 9.84
    D_X = 10.32
    DATA_X = 10.64
    DN_X = 14.64
    QN_X = 15.12
    HOLD_X = 15.44
    Q_X = 23.28
    LOADS = { "RR1" => 24.24, "RR2" => 25.68 }
    LOAD_JOG = 24.96

    # Rows of horizontal wiring
    TAIL_BUS = 2.23
    QN_BUS, Q_BUS = 2.67, 3.13
    BELOW_ROW, ABOVE_ROW = 3.73, 6.35
    DP_BUS, HP_BUS = 7.03, 7.53
    VBN_ROW = 6.85
    LOW_VIA, HIGH_VIA, TAIL_SOURCE_VIA = 4.40, 5.70, 2.80
    BUS_HALF = 0.13
    RAIL_JOG = 1.05

    # Roles are the devices and nets of upclat_latch_1
    DEVICES = (1..13).map { |k| "MM#{k}" } + %w[RR1 RR2]
    PINS = { "D" => [D_X, 2.50, 4.00], "DN" => [DN_X, 4.90, ABOVE_ROW + 0.145],
             "CK" => [CK_X, 2.50, 4.00], "CKN" => [CKN_X, 4.90, ABOVE_ROW + 0.145],
             "Q" => [Q_X, Q_BUS - 0.145, ABOVE_ROW + 0.145], "QN" => [QN_X, QN_BUS - 0.145, BELOW_ROW + 0.145] }

    # Gap from the hold pair's last column to the Q joint's track
    HOLD_TO_Q = 0.55

    attr_reader :frame, :tail, :clock, :data, :hold, :bodies, :low_via, :high_via, :shift

    # Map roles to devices and to pin nets
    # A role left out of pins is an inner node with no pin. Spans move a pin along its track, reach runs an inner
    # input's gate bus out to where its pin would be, and q_metal is the layer of the joint from Q's gate row to its bus.
    # With stacked, each strap joins its column with two Via1 one above the other, centred on its via row.
    # With compact, the Q joint, the loads and the cell's right side follow the hold pair's width.
    def initialize(devices: {}, pins: PINS.keys.to_h { |role| [role, role] }, spans: {}, reach: [], x0: 0.0,
                   mirror: false, via_rows: [LOW_VIA, HIGH_VIA], stacked: false, q_metal: "Metal2", compact: false)
      unknown = devices.keys - DEVICES
      raise "a latch has no device role #{unknown.join(', ')}" unless unknown.empty?
      unknown = (pins.keys + spans.keys + reach) - PINS.keys
      raise "a latch has no pin role #{unknown.join(', ')}" unless unknown.empty?
      raise "the Q joint is drawn on Metal1 or Metal2, not #{q_metal}" unless %w[Metal1 Metal2].include?(q_metal)
      raise "the Q pin needs the Metal2 joint" if q_metal == "Metal1" && pins["Q"]
      @devices = DEVICES.to_h { |role| [role, devices.fetch(role, role)] }
      @pins, @spans, @reach, @x0, @mirror, @q_metal = pins, spans, reach, x0, mirror, q_metal
      @low_via, @high_via = via_rows
      @stacked, @compact = stacked, compact
      @shift = 0.0
      @bodies = {}
    end

    def q_x
      Q_X + @shift
    end

    def load_x(role)
      LOADS.fetch(role) + @shift
    end

    def load_jog
      LOAD_JOG + @shift
    end

    def width
      WIDTH + @shift
    end

    # Move the Q joint to the first vertical track HOLD_TO_Q past the hold pair's last column
    def compact_shift(d)
      return 0.0 unless @compact
      device = name("MM4")
      columns = 2 * d.finger_count(device) + 2
      pitch = d.finger_size(d.finger(device, 0))[0] - SHARED_OVERLAP
      last = HOLD_X + COLUMN_OFFSET + columns * pitch
      track = d.template["tracks"]["vertical"]
      steps = ((last + HOLD_TO_Q - track["offset"]) / track["pitch"] - 1e-6).ceil
      track["offset"] + steps * track["pitch"] - Q_X
    end

    def name(role)
      @devices.fetch(role)
    end

    # Give a local x in the cell's coordinates
    def x(local)
      @frame.x(local)
    end

    def arrange(d)
      @shift = compact_shift(d)
      @frame = Frame.new(d, @x0, width, @mirror)
      f = @frame
      @tail = f.finger_row((0...d.finger_count(name("MM7"))).map { |k| [name("MM7"), k] }, TAIL_X, TAIL_Y)
      @clock = f.abba_pair(name("MM5"), name("MM6"), [name("MM12"), name("MM13")], CLOCK_X, PAIR_Y)
      @data = f.abba_pair(name("MM1"), name("MM2"), [name("MM8"), name("MM9")], DATA_X, PAIR_Y)
      @hold = f.abba_pair(name("MM4"), name("MM3"), [name("MM10"), name("MM11")], HOLD_X, PAIR_Y)
      %w[RR1 RR2].each do |role|
        @bodies[role] = f.place_resistor(name(role), load_x(role), QN_BUS + Upclat::RESISTOR_HEAD)
      end
    end

    # Draw a role's pin, or nothing for an inner node
    def pin(role)
      net = @pins[role]
      return unless net
      x, bottom, top = PINS[role]
      x = q_x if role == "Q"
      bottom, top = @spans.fetch(role, [bottom, top])
      @frame.signal_pin(net, x, bottom, top)
    end

    # Join a pair column to a bus over Metal2
    def strap(x, from, to)
      @stacked ? @frame.via1_stack(x, from) : @frame.via1(x, from)
      @frame.metal2_strap(x, from, to)
      @frame.via1(x, to, vertical: false)
    end

    # Draw a horizontal Metal1 bus
    def bus(left, right, y)
      @frame.box("Metal1", left, y - BUS_HALF, right, y + BUS_HALF)
    end

    # Contact a pair's gates in the rows below and above its Activ
    def gate_rows(pair, roles)
      roles.below.each { |k| @frame.poly_contact(pair.gates[k], BELOW_ROW) }
      roles.above.each { |k| @frame.poly_contact(pair.gates[k], ABOVE_ROW) }
    end

    # Run a gate row's bus from its far gate out to its pin, or to its near gate for an inner node
    def gate_bus(role, near, far, y)
      if @pins[role] || @reach.include?(role)
        x = PINS[role][0]
        x < far ? bus(x - 0.145, far, y) : bus(far, x + 0.145, y)
      else
        bus(*[near, far].minmax, y)
      end
      if @pins[role]
        @frame.via1(PINS[role][0], y, vertical: false)
        pin(role)
      end
    end

    # Tie a pair's dummies to the VSUB bands over Metal2
    def dummy_ties(pair)
      f = @frame
      first, last = pair.columns.first, pair.columns.last
      f.box("Metal1", first - 0.145, ABOVE_ROW - BUS_HALF, pair.gates.first + 0.13, ABOVE_ROW + BUS_HALF)
      f.box("Metal1", first - 0.08, pair.top, first + 0.08, ABOVE_ROW)
      f.via1(first, ABOVE_ROW, vertical: false)
      f.metal2_strap(first, ABOVE_ROW, @upper_sub)
      f.via1(first, @upper_sub, vertical: false)
      f.box("Metal1", pair.gates.last - 0.13, BELOW_ROW - BUS_HALF, last + 0.145, BELOW_ROW + BUS_HALF)
      f.box("Metal1", last - 0.08, BELOW_ROW, last + 0.08, pair.bottom)
      f.via1(last, BELOW_ROW, vertical: false)
      f.metal2_strap(last, @lower_sub, BELOW_ROW)
      f.via1(last, @lower_sub, vertical: false)
    end

    def wire(d)
      f = @frame
      low_via, high_via = @low_via, @high_via
      vdd_y = f.template["rails"]["VDD"]["y"]
      rings = f.template["rings"]["bands"]
      @upper_sub = rings.find { |band| band["name"] == "inner_upper" }["metal1"].sum / 2
      @lower_sub = rings.find { |band| band["name"] == "inner_lower" }["metal1"].sum / 2
      upper_sub, lower_sub = @upper_sub, @lower_sub
      tail, clock, data, hold, bodies = @tail, @clock, @data, @hold, @bodies

      # Drop tail sources to VSS
      tail.columns.each_with_index.select { |_, k| k.even? }.each do |x, _|
        f.via1(x, TAIL_SOURCE_VIA)
        f.rail_drop(x, TAIL_SOURCE_VIA, "VSS", RAIL_JOG)
      end

      # Join tail drains and clock pair sources
      tail.columns.each_with_index.select { |_, k| k.odd? }.each do |x, _|
        f.box("Metal1", x - 0.08, TAIL_BUS - BUS_HALF, x + 0.08, tail.bottom)
      end
      clock_roles = Upclat.pair_roles(clock)
      clock_sources = clock_roles.sources.map { |k| clock.columns[k] }
      bus(tail.columns[1] - 0.08, clock_sources.last + 0.145, TAIL_BUS)
      clock_sources.each { |x| strap(x, low_via, TAIL_BUS) }

      # Tie tail gates to the bias track
      half_length = tail.length / 2
      f.box("GatPoly", tail.gates.first - half_length, VBN_ROW - 0.15, tail.gates.last + half_length, VBN_ROW + 0.15)
      tail.gates.each { |x| f.poly_contact(x, VBN_ROW) }
      bus(VBN_X - 0.145, tail.gates.last + 0.13, VBN_ROW)
      f.via1(VBN_X, VBN_ROW, vertical: false)
      bias_y = f.template["bias_track"]["y"]
      f.metal2_strap(VBN_X, bias_y, VBN_ROW)
      f.via2(VBN_X, bias_y)

      # Wire the clock pair: CK below to the left, CKN above to the right
      gate_rows(clock, clock_roles)
      gate_bus("CK", clock.gates[1] - 0.13, clock.gates[clock_roles.last_a] + 0.13, BELOW_ROW)
      gate_bus("CKN", clock.gates[clock_roles.above.last] + 0.13, clock.gates[clock_roles.above[1]] - 0.13, ABOVE_ROW)

      # Tie the clock pair's dummies to the VSUB bands over Metal1
      left, right = clock.columns.first, clock.columns.last
      bus(left - 0.08, clock.gates.first + 0.13, ABOVE_ROW)
      f.box("Metal1", left - 0.08, clock.top, left + 0.08, upper_sub)
      bus(clock.gates.last - 0.13, right + 0.08, BELOW_ROW)
      f.box("Metal1", right - 0.08, lower_sub, right + 0.08, clock.bottom)

      # Lift clock drains to the DP and HP buses
      clock_roles.a_drains.each { |k| strap(clock.columns[k], high_via, DP_BUS) }
      clock_roles.b_drains.each { |k| strap(clock.columns[k], high_via, HP_BUS) }
      data_roles = Upclat.pair_roles(data)
      hold_roles = Upclat.pair_roles(hold)
      data_sources = data_roles.sources.map { |k| data.columns[k] }
      hold_sources = hold_roles.sources.map { |k| hold.columns[k] }
      bus(clock.columns[clock_roles.a_drains.first] - 0.145, data_sources.last + 0.145, DP_BUS)
      bus(clock.columns[clock_roles.b_drains.first] - 0.145, hold_sources.last + 0.145, HP_BUS)

      # Wire the data pair: D below to the left, DN above to the right
      gate_rows(data, data_roles)
      gate_bus("D", data.gates[1] - 0.13, data.gates[data_roles.last_a] + 0.13, BELOW_ROW)
      gate_bus("DN", data.gates[data_roles.above.last] + 0.13, data.gates[data_roles.above[1]] - 0.13, ABOVE_ROW)
      dummy_ties(data)
      data_sources.each { |x| strap(x, high_via, DP_BUS) }
      data_roles.a_drains.each { |k| strap(data.columns[k], low_via, QN_BUS) }
      data_roles.b_drains.each { |k| strap(data.columns[k], low_via, Q_BUS) }

      # Wire the hold pair and its gates
      gate_rows(hold, hold_roles)
      wire_hold_gates(hold, hold_roles)
      dummy_ties(hold)
      hold_sources.each { |x| strap(x, high_via, HP_BUS) }
      q_drains, qn_drains = hold_drains(hold_roles)
      q_drains.each { |k| strap(hold.columns[k], low_via, Q_BUS) }
      qn_drains.each { |k| strap(hold.columns[k], low_via, QN_BUS) }

      # Run the output buses into the loads' lower heads, Q stepping down past RR1
      bus(data.columns[data_roles.a_drains.first] - 0.145, bodies["RR1"].center.x, QN_BUS)
      bus(data.columns[data_roles.b_drains.first] - 0.145, load_jog + BUS_HALF, Q_BUS)
      f.box("Metal1", load_jog - BUS_HALF, QN_BUS - BUS_HALF, load_jog + BUS_HALF, Q_BUS + BUS_HALF)
      bus(load_jog - BUS_HALF, bodies["RR2"].center.x, QN_BUS)

      # Feed the loads' upper heads from VDD
      bodies.each_value do |body|
        upper = body.top + Upclat::RESISTOR_HEAD
        f.via1(body.center.x, upper)
        f.rail_drop(body.center.x, upper, "VDD", vdd_y - RAIL_JOG)
      end
    end

    # Give the hold pair's drain columns on Q and on QN
    def hold_drains(roles)
      [roles.a_drains, roles.b_drains]
    end

    # Cross-couple the hold pair: QN gates below to the QN joint, Q gates above to the Q joint
    def wire_hold_gates(hold, roles)
      f = @frame
      bus(QN_X - 0.145, hold.gates[roles.last_a] + 0.13, BELOW_ROW)
      f.via1(QN_X, BELOW_ROW, vertical: false)
      f.via1(QN_X, QN_BUS, vertical: false)
      if @pins["QN"]
        pin("QN")
      else
        f.metal2_strap(QN_X, QN_BUS, BELOW_ROW)
      end
      bus(hold.gates[roles.above[1]] - 0.13, q_x + 0.145, ABOVE_ROW)
      if @q_metal == "Metal2"
        f.via1(q_x, ABOVE_ROW, vertical: false)
        f.via1(q_x, Q_BUS, vertical: false)
        @pins["Q"] ? pin("Q") : f.metal2_strap(q_x, Q_BUS, ABOVE_ROW)
      else
        f.box("Metal1", q_x - 0.10, Q_BUS - BUS_HALF, q_x + 0.10, ABOVE_ROW + BUS_HALF)
      end
    end
  end
end
]]></text>
</klayout-macro>
