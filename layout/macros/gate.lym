<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT two-level CML gate: the latch's arrangement with a second input pair in place of the hold pair, sized by its devices</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# UPCLAT two-level gate

module Upclat

  # Two-level gate on the latch's rows
  # The lower pair sits where the latch's clock pair does, the first upper pair where its data pair does, and the
  # second upper pair where its hold pair does. Each column follows the width of the row before it: a pin track
  # at least PIN_CLEARANCE past the row's last Activ, and the next row PAIR_OFFSET past that track, so that the
  # drawn sizes fall on the latch's own columns. The loads follow the second pair, each as wide as its current
  # needs. The second pair's gate rows leave through the latch's QN and Q joints: its lower row to a pin, to VDD
  # or up to an input pin of the first pair, its upper row to a pin, to VSUB or over the cross track to the first
  # pair's lower-row pin. YN and Y take pins of their own on the output buses.
  class Gate < Latch
    CROSS_TRACK = 8.00
    BALANCE_TRACK = 2.04
    BALANCE_HALF = 0.08
    BALANCE_JOG = 3.20
    Y_OFFSET = 0.48
    TIES = %w[VDD VSUB]
    PIN_CLEARANCE = 0.50
    PAIR_OFFSET = 0.32
    NEXT_PIN = 0.48

    # The loads' heads beside their bodies: the first load's centre past the Q joint, and the Q bus's jog and the
    # cell's side past a load's body
    LOAD_START = 0.71
    LOAD_GAP = 0.47

    # below: a pin net or "VDD"; above: a pin net, "VSUB" or :cross; swap puts the lower-row device's drains on YN.
    # With join, the first pair's upper row runs on to the second pair's lower-row pin.
    def initialize(pins:, below:, above:, swap: false, join: false)
      super(pins: pins, devices: swap ? { "MM4" => "MM3", "MM3" => "MM4" } : {}, compact: true)
      raise "the second pair's lower row goes to a pin or VDD, not #{below}" if below == "VSUB" || !below.is_a?(String)
      raise "the second pair's upper row goes to a pin, VSUB or :cross, not #{above}" if above == "VDD"
      raise "a joined upper row needs a pin on the second pair's lower row" if join && TIES.include?(below)
      raise "a joined upper row has no pin of its own" if join && pins["DN"]
      raise "the cross track needs a pin on the first pair's lower row" if above == :cross && !pins["D"]
      @below, @above, @swap, @join = below, above, swap, join
      @at = {}
    end

    # Place the rows, each past the one before it
    def arrange(d)
      track = d.template["tracks"]["vertical"]
      site = d.template["site"]["width"]
      on_track = ->(x) { track["offset"] + ((x - track["offset"]) / track["pitch"] - 1e-6).ceil * track["pitch"] }
      row_end = lambda do |left, device, count|
        activ = d.finger_size(d.finger(device, 0))[0]
        left + (count - 1) * (activ - SHARED_OVERLAP) + activ
      end
      pair_end = ->(left, device) { row_end.call(left, device, 2 * d.finger_count(device) + 2) }

      @at[:ck] = on_track.call(row_end.call(TAIL_X, name("MM7"), d.finger_count(name("MM7"))) + PIN_CLEARANCE)
      @at[:clock] = @at[:ck] + PAIR_OFFSET
      @at[:ckn] = on_track.call(pair_end.call(@at[:clock], name("MM5")) + PIN_CLEARANCE)
      @at[:d] = @at[:ckn] + NEXT_PIN
      @at[:data] = @at[:d] + PAIR_OFFSET
      @at[:dn] = on_track.call(pair_end.call(@at[:data], name("MM1")) + PIN_CLEARANCE)
      @at[:qn] = @at[:dn] + NEXT_PIN
      @at[:hold] = @at[:qn] + PAIR_OFFSET
      hold_pitch = d.finger_size(d.finger(name("MM4"), 0))[0] - SHARED_OVERLAP
      last = @at[:hold] + COLUMN_OFFSET + (2 * d.finger_count(name("MM4")) + 2) * hold_pitch
      @at[:q] = on_track.call(last + HOLD_TO_Q)
      @shift = @at[:q] - Q_X

      # Loads as wide as their bodies, and the cell's side on a whole site
      half = resistor_width(d, name("RR1")) / 2
      @at["RR1"] = @at[:q] + LOAD_START + half
      @at[:jog] = @at["RR1"] + half + LOAD_GAP
      @at["RR2"] = @at[:jog] + half + LOAD_GAP
      @width = ((@at["RR2"] + half + LOAD_GAP) / site - 1e-6).ceil * site

      @frame = Frame.new(d, @x0, width, @mirror)
      f = @frame
      @tail = f.finger_row((0...d.finger_count(name("MM7"))).map { |k| [name("MM7"), k] }, TAIL_X, TAIL_Y)
      @clock = f.abba_pair(name("MM5"), name("MM6"), [name("MM12"), name("MM13")], @at[:clock], PAIR_Y)
      @data = f.abba_pair(name("MM1"), name("MM2"), [name("MM8"), name("MM9")], @at[:data], PAIR_Y)
      @hold = f.abba_pair(name("MM4"), name("MM3"), [name("MM10"), name("MM11")], @at[:hold], PAIR_Y)
      %w[RR1 RR2].each do |role|
        @bodies[role] = f.place_resistor(name(role), load_x(role), QN_BUS + Upclat::RESISTOR_HEAD)
      end
    end

    def resistor_width(d, device)
      inst = d.finger(device, 0)
      body = RBA::Region.new(inst.cell.begin_shapes_rec(d.layer("PolyRes"))).bbox
      raise "resistor #{device} has no PolyRes body" if body.empty?
      body.width * inst.cell.layout.dbu
    end

    def q_x
      @at.fetch(:q) { raise "arrange the gate before asking for its columns" }
    end

    def load_x(role)
      @at.fetch(role)
    end

    def load_jog
      @at.fetch(:jog)
    end

    def width
      @width or raise "arrange the gate before asking for its width"
    end

    # The x of a role's pin column
    def pin_x(role)
      { "CK" => :ck, "CKN" => :ckn, "D" => :d, "DN" => :dn, "QN" => :qn, "Q" => :q }.fetch(role).then { |key| @at.fetch(key) }
    end

    def pin(role)
      net = @pins[role]
      return unless net
      _, bottom, top = PINS[role]
      bottom, top = @spans.fetch(role, [bottom, top])
      @frame.signal_pin(net, pin_x(role), bottom, top)
    end

    def gate_bus(role, near, far, y)
      if @pins[role] || @reach.include?(role)
        x = pin_x(role)
        x < far ? bus(x - 0.145, far, y) : bus(far, x + 0.145, y)
      else
        bus(*[near, far].minmax, y)
      end
      if @pins[role]
        @frame.via1(pin_x(role), y, vertical: false)
        pin(role)
      end
    end

    def hold_drains(roles)
      @swap ? [roles.b_drains, roles.a_drains] : [roles.a_drains, roles.b_drains]
    end

    def wire_hold_gates(hold, roles)
      f = @frame
      vdd_y = f.template["rails"]["VDD"]["y"]
      pin_length = f.template["pins"]["min_length"]
      qn_x, dn_x = @at[:qn], @at[:dn]

      # Lead the lower row left to the QN joint's track
      bus(qn_x - 0.145, hold.gates[roles.last_a] + 0.13, BELOW_ROW)
      f.via1(qn_x, BELOW_ROW, vertical: false)
      if @below == "VDD"
        f.rail_drop(qn_x, BELOW_ROW, "VDD", vdd_y - RAIL_JOG)
      elsif @join
        data_roles = Upclat.pair_roles(@data)
        bus(@data.gates[data_roles.above[1]] - 0.13, qn_x + 0.145, ABOVE_ROW)
        f.via1(qn_x, ABOVE_ROW, vertical: false)
        f.signal_pin(@below, qn_x, BELOW_ROW - 0.145, ABOVE_ROW + 0.145)
      else
        f.signal_pin(@below, qn_x, BELOW_ROW - 0.145, BELOW_ROW - 0.145 + pin_length)
      end

      # Lead the upper row right to the Q joint's track
      bus(hold.gates[roles.above[1]] - 0.13, q_x + 0.145, ABOVE_ROW)
      f.via1(q_x, ABOVE_ROW, vertical: false)
      case @above
      when "VSUB"
        f.metal2_strap(q_x, ABOVE_ROW, @upper_sub)
        f.via1(q_x, @upper_sub, vertical: false)
      when :cross
        d_x = @at[:d]
        f.metal2_strap(q_x, ABOVE_ROW, CROSS_TRACK)
        f.via1(q_x, CROSS_TRACK, vertical: false)
        bus(d_x - 0.145, q_x + 0.145, CROSS_TRACK)
        f.via1(d_x, CROSS_TRACK, vertical: false)
        f.metal2_strap(d_x, BELOW_ROW, CROSS_TRACK)

        # Give the joined pin a track of the same length along the lower ring, so that it loads its driver as the
        # pin on the cross track does
        # It leaves the pin on Metal2 and steps right to the second pair's outer column before it drops, clear of
        # the YN pin's cuts.
        if @join
          drop_x = hold.columns.first
          f.box("Metal2", qn_x - 0.10, BALANCE_JOG - 0.10, qn_x + 0.10, BELOW_ROW)
          f.box("Metal2", qn_x - 0.10, BALANCE_JOG - 0.10, drop_x + 0.10, BALANCE_JOG + 0.10)
          f.metal2_strap(drop_x, BALANCE_TRACK, BALANCE_JOG)
          f.via1(drop_x, BALANCE_TRACK, vertical: false)
          f.box("Metal1", d_x - 0.145, BALANCE_TRACK - BALANCE_HALF, q_x + 0.145, BALANCE_TRACK + BALANCE_HALF)
        end
      else
        f.signal_pin(@above, q_x, ABOVE_ROW + 0.145 - pin_length, ABOVE_ROW + 0.145)
      end

      # Pin the outputs on their buses
      f.via1(dn_x, QN_BUS, vertical: false)
      f.signal_pin("YN", dn_x, QN_BUS - 0.145, QN_BUS - 0.145 + pin_length)
      y_x = q_x + Y_OFFSET
      f.via1(y_x, Q_BUS, vertical: false)
      f.signal_pin("Y", y_x, Q_BUS - 0.145, Q_BUS - 0.145 + pin_length)
    end
  end
end
]]></text>
</klayout-macro>
