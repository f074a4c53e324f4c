# encoding: UTF-8
# flipcapture row template: the numbers of doc/template.rst and the helpers every cell macro uses.

module Flipcapture

  # Template numbers, nm
  SITE = 480
  HEIGHT = 5040
  TRACK = 420
  VSS_RAIL = [-220, 220]
  VDD_RAIL = [4820, 5260]
  VREF_RAIL = [2400, 2640]
  NWELL = [2520, 5480]
  NWELL_OVERHANG = 240
  PSD = [2520, 4740]
  NMOS_BAND = [600, 2210]
  PMOS_BAND = [2830, 4440]
  PIN_TRACKS = [2, 3, 4, 5, 7, 8, 9, 10]
  KEEPOUT = { "Activ" => 105, "GatPoly" => 90, "Metal1" => 90, "Metal2" => 105 }

  LAYERS = {
    "Activ" => [1, 0], "GatPoly" => [5, 0], "Cont" => [6, 0], "nSD" => [7, 0],
    "Metal1" => [8, 0], "Metal1.pin" => [8, 2], "Metal1.text" => [8, 25],
    "Metal2" => [10, 0], "Metal2.pin" => [10, 2], "Metal2.text" => [10, 25],
    "pSD" => [14, 0], "Via1" => [19, 0], "NWell" => [31, 0], "nBuLay" => [32, 0],
    "prBoundary" => [189, 4]
  }

  # Contact and via sizes, nm
  CONT = 160
  CONT_SPACE = 180
  POLY_ENCLOSURE = 70
  CONT_TO_GATE = 110
  POLY_CONT_TO_ACTIV = 140
  SD_WIDTH = 300
  GATE_OFFSET = SD_WIDTH / 2 + CONT / 2 + CONT_TO_GATE   # a PCell's first gate from its Activ's left edge
  M1_ENDCAP = 50
  VIA1 = 190
  VIA1_ENCLOSURE = 10
  VIA1_ENDCAP = 50

  class BuildError < RuntimeError
  end

  def self.track_y(k)
    k * TRACK
  end

  # Distance between neighbouring gates of a kit MOS PCell, with one contacted diffusion between them
  def self.gate_pitch(length)
    length + CONT + 2 * CONT_TO_GATE
  end

  def self.m2_track_x(j)
    j * SITE
  end

  # One cell under construction
  class Cell
    attr_reader :layout, :top, :name, :width, :source

    def initialize(name, sites, source)
      @name = name
      @sites = sites
      @width = sites * SITE
      @source = source
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @top = @layout.create_cell(name)
      @layers = {}
      @devices = []
      @library = RBA::Library.library_by_name("SG13_dev")
      fail_build("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)") unless @library
    end

    def fail_build(message)
      raise BuildError, "#{@name} (#{@source}): #{message}"
    end

    def layer(key)
      spec = LAYERS[key] or fail_build("unknown layer #{key}")
      @layers[key] ||= @layout.layer(spec[0], spec[1])
    end

    def box(key, x1, y1, x2, y2)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      fail_build("empty #{key} box at #{x1},#{y1}") if x1 == x2 || y1 == y2
      @top.shapes(layer(key)).insert(RBA::Box.new(x1, y1, x2, y2))
    end

    def label(key, text, x, y)
      @top.shapes(layer(key)).insert(RBA::Text.new(text, RBA::Trans.new(x, y)))
    end

    # Rails, wells and implant bands
    def rails
      box("Metal1", 0, VSS_RAIL[0], @width, VSS_RAIL[1])
      box("Metal1", 0, VDD_RAIL[0], @width, VDD_RAIL[1])
      box("Metal1", 0, VREF_RAIL[0], @width, VREF_RAIL[1])
      pin("VSS", 0, VSS_RAIL[0], @width, VSS_RAIL[1])
      pin("VDD", 0, VDD_RAIL[0], @width, VDD_RAIL[1])
      pin("VREF", 0, VREF_RAIL[0], @width, VREF_RAIL[1])
    end

    def wells(psd_top = PSD[1])
      box("NWell", -NWELL_OVERHANG, NWELL[0], @width + NWELL_OVERHANG, NWELL[1])
      box("pSD", 0, PSD[0], @width, psd_top)
    end

    def boundary
      box("prBoundary", 0, 0, @width, HEIGHT)
    end

    # A pin rectangle on Metal1 with its label at the centre
    def pin(name, x1, y1, x2, y2)
      box("Metal1.pin", x1, y1, x2, y2)
      label("Metal1.text", name, (x1 + x2) / 2, (y1 + y2) / 2)
    end

    # Metal1 pin on a pin track, from x1 to x2, 0.16 um wide unless told
    def track_pin(name, track, x1, x2, half = 80)
      fail_build("pin #{name} on track #{track}, which is no pin track") unless PIN_TRACKS.include?(track)
      # the router reaches a Metal1 pin through a Via1 where a Metal2 track crosses it
      crossing = (1...@sites).map { |j| Flipcapture.m2_track_x(j) }.find { |x| x1 <= x && x <= x2 }
      fail_build("pin #{name} from x = #{x1} to #{x2} nm covers no Metal2 track") unless crossing
      y = Flipcapture.track_y(track)
      box("Metal1", x1, y - half, x2, y + half)
      pin(name, x1, y - half, x2, y + half)
    end

    # A kit PCell, placed with its origin at (x, y)
    def device(kind, params, x, y, rotation = 0, mirror = false)
      strings = {}
      params.each { |key, value| strings[key.to_s] = value.to_s }
      sub = @layout.create_cell(kind, "SG13_dev", strings)
      fail_build("PCell #{kind} #{strings} could not be made") unless sub
      if sub.bbox.empty?
        fail_build("PCell #{kind} #{strings} has an empty bounding box")
      end
      trans = RBA::Trans.new(rotation, mirror, x, y)
      instance = @top.insert(RBA::CellInstArray.new(sub.cell_index, trans))
      @devices << [kind, strings, instance]
      sub.bbox.transformed(trans)
    end

    # Contact on poly with its Metal1 pad, centred at (x, y)
    def poly_contact(x, y, metal = true)
      h = CONT / 2
      box("Cont", x - h, y - h, x + h, y + h)
      e = h + POLY_ENCLOSURE
      box("GatPoly", x - e, y - e, x + e, y + e)
      box("Metal1", x - h, y - h - M1_ENDCAP, x + h, y + h + M1_ENDCAP) if metal
    end

    # Via1 with Metal1 and Metal2 pads, centred at (x, y); endcaps vertical on Metal1, horizontal on Metal2
    def via1(x, y)
      h = VIA1 / 2
      box("Via1", x - h, y - h, x + h, y + h)
      box("Metal1", x - h - VIA1_ENCLOSURE, y - h - VIA1_ENDCAP, x + h + VIA1_ENCLOSURE, y + h + VIA1_ENDCAP)
      box("Metal2", x - h - VIA1_ENDCAP, y - h - VIA1_ENCLOSURE, x + h + VIA1_ENDCAP, y + h + VIA1_ENCLOSURE)
    end

    # A kit MOS PCell ("nmos" or "pmos") with the lower-left corner of its Activ at (x, y) and fingers
    # of finger_w nm. Returns the x of each source/drain column's centre, each gate's [left, right],
    # and the Activ's extent. The Activ must lie inside the kit device's band of the template.
    def mos(label, kind, finger_w, length, fingers, x, y)
      band = { "nmos" => NMOS_BAND, "pmos" => PMOS_BAND }[kind] or fail_build("#{label}: unknown device #{kind}")
      fail_build("#{label}: finger width #{finger_w} nm is not on the 10 nm grid") if finger_w % 10 != 0
      fail_build("#{label}: finger width #{finger_w} nm is under 300 nm") if finger_w < 300
      fail_build("#{label}: length #{length} nm is not on the 10 nm grid") if length % 10 != 0
      if y < band[0] || y + finger_w > band[1]
        fail_build("#{label}: Activ from y = #{y} to #{y + finger_w} nm does not fit the #{kind} band #{band[0]} to #{band[1]}")
      end
      # Strings made by interpolation carry this file's UTF-8; Integer#to_s would give US-ASCII, which
      # reaches the kit's Python PCells as bytes, and they would draw nothing.
      params = { "w" => "#{(finger_w * fingers) / 1000.0}u", "l" => "#{length / 1000.0}u", "ng" => "#{fingers}" }
      device(kind, params, x, y)
      pitch = Flipcapture.gate_pitch(length)
      {
        :columns => (0..fingers).map { |i| x + SD_WIDTH / 2 + i * pitch },
        :gates => (0...fingers).map { |i| [x + GATE_OFFSET + i * pitch, x + GATE_OFFSET + i * pitch + length] },
        :left => x, :right => x + SD_WIDTH + fingers * pitch, :bottom => y, :top => y + finger_w
      }
    end

    # Metal1 on a source/drain column at x, 0.16 um wide, between y1 and y2
    def column(x, y1, y2)
      box("Metal1", x - CONT / 2, y1, x + CONT / 2, y2)
    end

    # Source columns of an NMOS down to VSS, or of a PMOS up to VDD
    def to_vss(x, device)
      column(x, VSS_RAIL[1] - 20, device[:bottom])
    end

    def to_vdd(x, device)
      column(x, device[:top], VDD_RAIL[0] + 20)
    end

    # An NMOS at the bottom of its band and a PMOS at the top of its own, from the same x, their gates
    # joined across the rail; sizes are [finger width, length, fingers]
    def device_pair(nmos, pmos, left)
      n = mos("NMOS", "nmos", *nmos, left, NMOS_BAND[0])
      p = mos("PMOS", "pmos", *pmos, left, PMOS_BAND[1] - pmos[0])
      join_gates(n, p)
      [n, p]
    end

    # An output that joins the drain column at x of n and p through a GatPoly run right of the devices,
    # contacted on a pin track below the rail and on one above it; the line below is the pin
    def drain_run(name, x, n, p, low_track, high_track)
      half = CONT / 2
      reach = half + M1_ENDCAP
      run_x = n[:right] + POLY_CONT_TO_ACTIV + half
      low_y = Flipcapture.track_y(low_track)
      high_y = Flipcapture.track_y(high_track)
      fail_build("#{name}: the line on track #{high_track} is not inside the PMOS") unless high_y.between?(p[:bottom], p[:top])
      column(x, n[:top], low_y + half) if n[:top] < low_y + half
      poly_contact_wide(run_x, low_y)
      poly_contact_wide(run_x, high_y)
      box("GatPoly", run_x - 80, low_y, run_x + 80, high_y)
      box("Metal1", x - half, high_y - half, run_x + reach, high_y + half)
      track_pin(name, low_track, x - half, run_x + reach)
    end

    # Gates of an NMOS and the PMOS above it joined on GatPoly across the VREF rail
    def join_gates(nmos, pmos)
      nmos[:gates].zip(pmos[:gates]).each do |(left, right), (p_left, p_right)|
        fail_build("gates at x = #{left} and #{p_left} nm do not line up") if left != p_left || right != p_right
        box("GatPoly", left, nmos[:top], right, pmos[:bottom])
      end
    end

    # Contact on poly centred at (x, y) whose Metal1 pad has horizontal endcaps
    def poly_contact_wide(x, y)
      poly_contact(x, y, false)
      h = CONT / 2
      box("Metal1", x - h - M1_ENDCAP, y - h, x + h + M1_ENDCAP, y + h)
    end

    # Via1 with a Metal2 pad whose endcaps are vertical, for a vertical Metal2 bridge. Its Metal1 pad has
    # vertical endcaps on a 0.16 um column and horizontal ones on a Metal1 line at least 0.21 um high.
    def bridge_via(x, y, on_line)
      h = VIA1 / 2
      box("Via1", x - h, y - h, x + h, y + h)
      if on_line
        box("Metal1", x - h - VIA1_ENDCAP, y - h - VIA1_ENCLOSURE, x + h + VIA1_ENDCAP, y + h + VIA1_ENCLOSURE)
      else
        box("Metal1", x - h - VIA1_ENCLOSURE, y - h - VIA1_ENDCAP, x + h + VIA1_ENCLOSURE, y + h + VIA1_ENDCAP)
      end
    end

    # A vertical Metal2 bridge at x between Via1 cuts centred at y1 and y2; on_line as for bridge_via
    def bridge(x, y1, y2, on_line1 = false, on_line2 = false)
      bridge_via(x, y1, on_line1)
      bridge_via(x, y2, on_line2)
      h = VIA1 / 2
      low, high = [y1, y2].minmax
      box("Metal2", x - h - VIA1_ENCLOSURE, low - h - VIA1_ENDCAP, x + h + VIA1_ENCLOSURE, high + h + VIA1_ENDCAP)
    end

    # Keep-out at the left and right edges; rails and wells are allowed through
    def check_keepouts
      flat = RBA::Region.new
      KEEPOUT.each do |key, distance|
        region = RBA::Region.new(@top.begin_shapes_rec(layer(key)))
        if key == "Metal1"
          rails = RBA::Region.new
          [VSS_RAIL, VDD_RAIL, VREF_RAIL].each { |y1, y2| rails.insert(RBA::Box.new(0, y1, @width, y2)) }
          region -= rails
        end
        zone = RBA::Region.new
        zone.insert(RBA::Box.new(-10_000, -10_000, distance, HEIGHT + 10_000))
        zone.insert(RBA::Box.new(@width - distance, -10_000, @width + 10_000, HEIGHT + 10_000))
        bad = region & zone
        fail_build("#{key} inside the #{distance} nm side keep-out at #{bad.bbox}") unless bad.is_empty?
      end
    end

    def check_devices
      @devices.each do |kind, strings, instance|
        if instance.bbox.empty?
          fail_build("PCell #{kind} #{strings} was drawn empty")
        end
      end
    end

    def write(path)
      boundary
      check_devices
      check_keepouts
      @layout.write(path)
      puts "#{@name}: #{@width / 1000.0} x #{HEIGHT / 1000.0} um written to #{path}"
    end
  end

  # Macro entry: $out comes from klayout -rd out=PATH
  def self.build(name, sites, source)
    out = $out or raise BuildError, "#{name} (#{source}): no output path given (-rd out=...)"
    cell = Cell.new(name, sites, source)
    yield cell
    cell.write(out)
  rescue BuildError => error
    $stderr.puts "error: #{error.message}"
    exit 1
  end
end
