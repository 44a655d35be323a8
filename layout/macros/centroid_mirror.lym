<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>UPCLAT common-centroid current mirrors</description>
 <interpreter>ruby</interpreter>
 <text><![CDATA[
# UPCLAT common-centroid mirrors

module Upclat

  # Islands from left to right, with the net of every column
  Mirror = Struct.new(:islands, :nets) do
    def columns_on(net)
      islands.each_with_index.flat_map do |row, k|
        row.columns.zip(nets[k]).select { |_, name| name == net }.map(&:first)
      end
    end

    def gates_of(device)
      islands.flat_map { |row| row.devices.zip(row.gates).select { |name, _| name == device }.map(&:last) }
    end

    def centroid(device)
      gates = gates_of(device)
      gates.sum / gates.size
    end

    def bottom
      islands.first.bottom
    end

    def top
      islands.first.top
    end
  end

  class Drawing

    # Place a mirror as D O O | R | O O D about one centre
    # reference and output are [device, drain net, source net]. Output fingers pair up around a shared drain,
    # half of them on each side of the reference. Islands are split where the nets of two touching diffusions
    # differ, and every split is mirrored to the other side so that both sides keep one pitch.
    def centroid_mirror(reference:, output:, dummies:, dummy_net:, centre:, y:, space:)
      reference_name, reference_drain, reference_source = reference
      output_name, output_drain, output_source = output
      count = finger_count(output_name)
      raise "a mirror needs a multiple of four output fingers, #{output_name} has #{count}" if count.zero? || count % 4 != 0
      raise "a mirror needs two dummies, #{dummies.size} given" if dummies.size != 2
      raise "the mirror has no reference finger of #{reference_name}" if finger_count(reference_name).zero?

      # List the fingers with the nets of their left and right diffusions
      pairs = lambda do |indices|
        indices.each_slice(2).flat_map do |a, b|
          [[output_name, a, output_source, output_drain], [output_name, b, output_drain, output_source]]
        end
      end
      units = [[dummies[0], 0, dummy_net, output_source]]
      units += pairs.call((0...count / 2).to_a)
      (0...finger_count(reference_name)).each do |k|
        nets = k.even? ? [reference_drain, reference_source] : [reference_source, reference_drain]
        units << [reference_name, k, *nets]
      end
      units += pairs.call((count / 2...count).to_a)
      units << [dummies[1], dummies[1] == dummies[0] ? 1 : 0, output_source, dummy_net]

      # Check that every unit has one finger size
      sizes = units.map { |device, index, _, _| finger_size(finger(device, index)) }.uniq
      raise "mirror fingers of #{reference_name}, #{output_name} and the dummies differ in size: #{sizes.inspect}" if sizes.size != 1
      activ_width = sizes.first[0]
      pitch = activ_width - SHARED_OVERLAP

      # Break the diffusion where nets differ, on both sides alike
      last = units.size - 2
      breaks = (0..last).select { |k| units[k][3] != units[k + 1][2] }
      breaks = (breaks + breaks.map { |k| last - k }).uniq.sort
      groups = []
      start = 0
      (breaks + [units.size - 1]).each do |k|
        groups << units[start..k]
        start = k + 1
      end

      # Place the islands left to right about the centre
      widths = groups.map { |group| (group.size - 1) * pitch + activ_width }
      x = centre - (widths.sum + space * (groups.size - 1)) / 2
      islands = groups.each_with_index.map do |group, k|
        row = finger_row(group.map { |device, index, _, _| [device, index] }, x, y)
        x += widths[k] + space
        row
      end
      nets = groups.map { |group| [group.first[2]] + group.map { |unit| unit[3] } }
      mirror = Mirror.new(islands, nets)

      # Refuse a placement whose centroids drifted apart on the grid
      offset = mirror.centroid(output_name) - mirror.centroid(reference_name)
      raise "mirror centroids of #{reference_name} and #{output_name} are #{(offset * 1000).round(1)} nm apart" if offset.abs > 0.0005
      mirror
    end
  end
end
]]></text>
</klayout-macro>
