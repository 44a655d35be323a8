<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT two-level CML gate: the latch's arrangement with a second input pair in place of the hold pair</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# UPCLAT two-level gate

module Upclat

  # Two-level gate on the latch's rows
  # The lower pair sits where the latch's clock pair does, the first upper pair where its data pair does, and the
  # second upper pair where its hold pair does. The second pair's gate rows leave through the latch's QN and Q joints:
  # its lower row to a pin, to VDD or up to an input pin of the first pair, its upper row to a pin, to VSUB or over
  # the cross track to the first pair's lower-row pin. YN and Y take pins of their own on the output buses.
  class Gate < Latch
    CROSS_TRACK = 8.00
    Y_OFFSET = 0.48
    TIES = %w[VDD VSUB]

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
    end

    def hold_drains(roles)
      @swap ? [roles.b_drains, roles.a_drains] : [roles.a_drains, roles.b_drains]
    end

    def wire_hold_gates(hold, roles)
      f = @frame
      vdd_y = f.template["rails"]["VDD"]["y"]
      pin_length = f.template["pins"]["min_length"]

      # Lead the lower row left to the QN joint's track
      bus(QN_X - 0.145, hold.gates[roles.last_a] + 0.13, BELOW_ROW)
      f.via1(QN_X, BELOW_ROW, vertical: false)
      if @below == "VDD"
        f.rail_drop(QN_X, BELOW_ROW, "VDD", vdd_y - RAIL_JOG)
      elsif @join
        data_roles = Upclat.pair_roles(@data)
        bus(@data.gates[data_roles.above[1]] - 0.13, QN_X + 0.145, ABOVE_ROW)
        f.via1(QN_X, ABOVE_ROW, vertical: false)
        f.signal_pin(@below, QN_X, BELOW_ROW - 0.145, ABOVE_ROW + 0.145)
      else
        f.signal_pin(@below, QN_X, BELOW_ROW - 0.145, BELOW_ROW - 0.145 + pin_length)
      end

      # Lead the upper row right to the Q joint's track
      bus(hold.gates[roles.above[1]] - 0.13, q_x + 0.145, ABOVE_ROW)
      f.via1(q_x, ABOVE_ROW, vertical: false)
      case @above
      when "VSUB"
        f.metal2_strap(q_x, ABOVE_ROW, @upper_sub)
        f.via1(q_x, @upper_sub, vertical: false)
      when :cross
        d_x = PINS["D"][0]
        f.metal2_strap(q_x, ABOVE_ROW, CROSS_TRACK)
        f.via1(q_x, CROSS_TRACK, vertical: false)
        bus(d_x - 0.145, q_x + 0.145, CROSS_TRACK)
        f.via1(d_x, CROSS_TRACK, vertical: false)
        f.metal2_strap(d_x, BELOW_ROW, CROSS_TRACK)
      else
        f.signal_pin(@above, q_x, ABOVE_ROW + 0.145 - pin_length, ABOVE_ROW + 0.145)
      end

      # Pin the outputs on their buses
      f.via1(DN_X, QN_BUS, vertical: false)
      f.signal_pin("YN", DN_X, QN_BUS - 0.145, QN_BUS - 0.145 + pin_length)
      y_x = q_x + Y_OFFSET
      f.via1(y_x, Q_BUS, vertical: false)
      f.signal_pin("Y", y_x, Q_BUS - 0.145, Q_BUS - 0.145 + pin_length)
    end
  end
end
]]></text>
</klayout-macro>
