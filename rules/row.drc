# Every number and layer arrives by -rd from ducat.rowcheck, which reads
# them from ducat.tech, so run the deck through it.

def setting(name)
  value = eval("$#{name}")
  value.nil? && raise("row.drc: no value for #{name}; run it through ducat.rowcheck")
  value
end

def number(name)
  Float(setting("row_#{name}"))
end

def layer_spec(name)
  layer, datatype = setting("layer_#{name.tr('.', '_')}").split("/").map { |part| Integer(part) }
  [layer, datatype]
end

def show(quantity)
  "%g" % quantity
end

def spec_text(name)
  "#{name} #{layer_spec(name).join('/')}"
end

def shapes(boxes)
  result = polygon_layer
  boxes.each { |corners| result.insert(RBA::DBox.new(*corners)) }
  result
end

def wrap(region)
  DRC::DRCLayer.new(self, region)
end

def check_cell(path, target)
  # layout
  layout = RBA::Layout.new
  begin
    layout.read(path)
  rescue StandardError => error
    raise "row.drc: cannot read #{path}: #{error.message}"
  end
  tops = layout.top_cells
  tops.size == 1 || raise("row.drc: #{path} has #{tops.size} top cells, expected one")
  top = tops[0]
  source(layout, top.name)
  outline = input(*layer_spec("prBoundary"))
  outline.is_empty? && raise("row.drc: #{top.name} has no #{spec_text('prBoundary')}")
  report("DUCAT row rules", target)
  dbu = layout.dbu

  site = number("site_width")
  height = number("height")
  rail = number("rail_width")
  track_x = number("track_x")
  track_y = number("track_y")
  crossings = Integer(setting("row_pin_crossings"))
  nwell_bottom = number("nwell_bottom")
  nwell_top = number("nwell_top")
  nwell_over = number("nwell_overhang")
  nwell_side = number("nwell_side")
  psd_bottom = number("psd_bottom")
  psd_top = number("psd_top")
  psd_tie_bottom = number("psd_tie_bottom")
  psd_tie_top = number("psd_tie_top")
  psd_over = number("psd_overhang")
  tie = number("tie_half_height")

  activ = input(*layer_spec("Activ"))
  cont = input(*layer_spec("Cont"))
  metal1 = input(*layer_spec("Metal1"))
  pins = input(*layer_spec("Metal1.pin"))
  texts = labels(*layer_spec("Metal1.text"))
  psd = input(*layer_spec("pSD"))
  nwell = input(*layer_spec("NWell"))

  # cell outline
  frame = outline.data.bbox.to_dtype(dbu)
  width = frame.width
  single = outline.data.count == 1 && outline.data.is_box?
  at_origin = frame.left.abs < dbu / 2 && frame.bottom.abs < dbu / 2
  tall = (frame.height - height).abs < dbu / 2
  (single && at_origin && tall ? polygon_layer : outline).output(
    "ROW.a", "Cell outline on #{spec_text('prBoundary')} must be one box from x = 0, y = 0 with height = #{show(height)}")

  site_dbu = (site / dbu).round
  width_dbu = (width / dbu).round
  (width_dbu % site_dbu == 0 ? polygon_layer : outline).output(
    "ROW.b", "Cell width must be a multiple of the site width = #{show(site)}")

  # rails
  rail_boxes = { "VSS" => [0, -rail / 2, width, rail / 2], "VDD" => [0, height - rail / 2, width, height + rail / 2] }
  rails = shapes(rail_boxes.values)
  (rails - metal1).output(
    "ROW.c", "Metal1 must cover both rails across the full width, #{show(rail)} wide centred on y = 0 and y = #{show(height)}")

  # pin layers
  pin_layer, pin_datatype = layer_spec("Metal1.pin")
  stray = polygon_layer
  layout.layer_infos.each do |info|
    next unless info.datatype == pin_datatype && info.layer != pin_layer
    stray += input(info.layer, info.datatype)
    stray += wrap(labels(info.layer, info.datatype).data.polygons(1))
  end
  stray.output("ROW.d", "Pins only on #{spec_text('Metal1.pin')}, no shape on another pin layer (datatype #{pin_datatype})")

  (pins - metal1).output("ROW.e", "Every #{spec_text('Metal1.pin')} shape must lie on #{spec_text('Metal1')}")

  # pin names
  supplies = %w[VDD VSS]
  pin_polygons = []
  pins.data.merged.each { |polygon| pin_polygons << polygon }
  label_list = []
  texts.data.each { |text| label_list << text }
  names = pin_polygons.map { |polygon| label_list.select { |text| polygon.inside?(text.position) }.map(&:string).uniq }
  unnamed = RBA::Region.new
  pin_polygons.each_with_index { |polygon, i| unnamed.insert(polygon) if names[i].size != 1 }
  wrap(unnamed).output("ROW.f", "Every #{spec_text('Metal1.pin')} shape must carry exactly one pin name on #{spec_text('Metal1.text')}")

  stray_labels = RBA::Region.new
  label_list.each do |text|
    next if pin_polygons.any? { |polygon| polygon.inside?(text.position) }
    stray_labels.insert(RBA::Box.new(text.position, text.position).enlarged(1, 1))
  end
  wrap(stray_labels).output("ROW.g", "Every label on #{spec_text('Metal1.text')} must lie on a #{spec_text('Metal1.pin')} shape")

  # rail pins
  unpinned = polygon_layer
  rail_boxes.each do |name, corners|
    named = RBA::Region.new
    pin_polygons.each_with_index { |polygon, i| named.insert(polygon) if names[i] == [name] }
    unpinned += shapes([corners]) - wrap(named)
  end
  unpinned.output(
    "ROW.q", "#{spec_text('Metal1.pin')} must cover the VSS and VDD rails across the full width with the rail's own name on #{spec_text('Metal1.text')}, #{show(rail)} wide centred on y = 0 and y = #{show(height)}")

  # pin access
  pitch_x = (track_x / dbu).round
  pitch_y = (track_y / dbu).round
  blocked = RBA::Region.new
  pin_polygons.each_with_index do |polygon, i|
    next if names[i].empty? || names[i].all? { |name| supplies.include?(name) }
    bounds = polygon.bbox
    count = 0
    ((bounds.left.to_f / pitch_x).ceil..(bounds.right.to_f / pitch_x).floor).each do |k|
      ((bounds.bottom.to_f / pitch_y).ceil..(bounds.top.to_f / pitch_y).floor).each do |j|
        count += 1 if polygon.inside?(RBA::Point.new(k * pitch_x, j * pitch_y))
      end
    end
    blocked.insert(polygon) if count < crossings
  end
  wrap(blocked).output(
    "ROW.h", "Every signal pin must cover at least #{crossings} crossings of the #{show(track_x)} um vertical and #{show(track_y)} um horizontal track grids")

  # wells outside the outline
  well = shapes([[-nwell_over, nwell_bottom, width + nwell_over, nwell_top]])
  implant = shapes([[-psd_over, psd_bottom, width + psd_over, psd_top],
                    [-psd_over, psd_tie_bottom, width + psd_over, psd_tie_top]])
  reach = (top.dbbox + well.data.bbox.to_dtype(dbu) + implant.data.bbox.to_dtype(dbu)).enlarged(site, site)
  outside = shapes([[reach.left, reach.bottom, reach.right, reach.top]]) - shapes([[0, 0, width, height]])

  (well - nwell).output(
    "ROW.i", "NWell must cover y = #{show(nwell_bottom)} to #{show(nwell_top)} across the cell and #{show(nwell_over)} past each side")
  ((nwell & outside) ^ (well & outside)).output(
    "ROW.j", "NWell outside the outline must be exactly #{show(nwell_over)} past each side from y = #{show(nwell_bottom)} to #{show(nwell_top)}")

  sides = shapes([[0, 0, nwell_side, height], [width - nwell_side, 0, width, height]])
  ((nwell & sides) ^ (well & sides)).output(
    "ROW.p", "Within #{show(nwell_side)} of each side the NWell must span exactly y = #{show(nwell_bottom)} to the top of the outline")

  ((psd & outside) ^ (implant & outside)).output(
    "ROW.k", "pSD outside the outline must be exactly #{show(psd_over)} past each side from y = #{show(psd_bottom)} to #{show(psd_top)} and y = #{show(psd_tie_bottom)} to #{show(psd_tie_top)}")

  # ties
  vss_tie = shapes([[0, -tie, width, tie]])
  vdd_tie = shapes([[0, height - tie, width, height + tie]])
  ((vss_tie + vdd_tie) - activ).output(
    "ROW.l", "Activ must cover both tie boxes across the full width, y = #{show(-tie)} to #{show(tie)} and #{show(height - tie)} to #{show(height + tie)}")

  ((vss_tie - psd) + (vss_tie & nwell)).output("ROW.m", "The VSS tie must be a p+ substrate tie, inside pSD and outside NWell")
  ((vdd_tie & psd) + (vdd_tie - nwell)).output("ROW.n", "The VDD tie must be an n+ well tie, outside pSD and inside NWell")

  landed = cont.inside(activ).inside(metal1)
  bare = polygon_layer
  [vss_tie, vdd_tie].each { |tie_box| bare += tie_box if landed.overlapping(tie_box).is_empty? }
  bare.output("ROW.o", "Each tie must carry at least one Cont inside Activ under the rail's Metal1")
end

# A batch file lists one GDS and its report on each line, separated by a
# tab, so that one klayout start serves many cells. A cell that cannot be
# checked leaves its reason in REPORT.error and the batch goes on.
if $batch
  File.readlines($batch, chomp: true).reject(&:empty?).each do |line|
    path, target = line.split("\t")
    target || raise("row.drc: batch line without a report: #{line}")
    begin
      check_cell(path, target)
    rescue StandardError => error
      File.write("#{target}.error", error.message)
    end
  end
else
  check_cell(setting("input"), setting("report"))
end
