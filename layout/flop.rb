# encoding: UTF-8
# Flip-flop pieces on the row template: device strips, channel wiring, the clock buffer, the scan multiplexer and
# the reset latches.

module Flipcapture

  # Metal1 channel lines, nm. :low runs next to the devices and :high next to the VREF rail.
  N_LINE = { :low => 1280, :mid => 1680, :high => 2100 }
  P_LINE = { :low => 3760, :mid => 3360, :high => 2940 }

  # GatPoly lines under the rails; they carry CN to every transmission gate that takes it
  VSS_POLY = [100, 230]
  VDD_POLY = [4810, 4940]

  STRIP_GAP = 210
  GATE_LENGTH = 130
  POLY_SPACE = 180
  METAL1_SPACE = 180
  STUB_BELOW = 600                        # a bridged column shorter than this gets a stub
  PAD_HALF = CONT / 2 + POLY_ENCLOSURE    # a poly contact's GatPoly pad, from its centre
  REACH = CONT / 2 + M1_ENDCAP            # its Metal1, from its centre along the line
  LINE_HALF = CONT / 2
  VIA_PAD_HALF = VIA1 / 2 + VIA1_ENDCAP   # a Via1's long Metal1 or Metal2 pad, from its centre
  RUN_HALF = 80
  BRIDGE_VIA_IN = 210                     # a bridge's Via1, from the rail side of a column

  # Devices of a reset flop, nm: NMOS and PMOS finger widths
  SMALL = [420, 420]
  CLOCK = [420, 640]
  OUTPUT = [740, 1120]

  class Cell
    # An NMOS and a PMOS with the same number of fingers from the same x, every column contacted.
    # Columns and gate centres are listed left to right.
    def strip(label, widths, fingers, left)
      n_w, p_w = widths
      n = mos("#{label} NMOS", "nmos", n_w, GATE_LENGTH, fingers, left, NMOS_BAND[0])
      p = mos("#{label} PMOS", "pmos", p_w, GATE_LENGTH, fingers, left, PMOS_BAND[1] - p_w)
      {
        :n => n, :p => p, :x => n[:columns], :gate => n[:gates].map { |l, r| (l + r) / 2 }, :right => n[:right]
      }
    end

    def strip_after(strip, gap = STRIP_GAP)
      strip[:right] + gap
    end

    # Gate i of a strip on one GatPoly from the NMOS to the PMOS
    def straight(strip, i)
      left, right = strip[:n][:gates][i]
      box("GatPoly", left, strip[:n][:top], right, strip[:p][:bottom])
    end

    # Gate i of one band carried on GatPoly to y (a contact, or a rail poly line)
    def n_gate_to(strip, i, y)
      left, right = strip[:n][:gates][i]
      edge = y > strip[:n][:top] ? strip[:n][:top] : strip[:n][:bottom]
      box("GatPoly", left, edge, right, y)
    end

    def p_gate_to(strip, i, y)
      left, right = strip[:p][:gates][i]
      edge = y < strip[:p][:bottom] ? strip[:p][:bottom] : strip[:p][:top]
      box("GatPoly", left, y, right, edge)
    end

    # Gate i contacted on a channel line, in the NMOS (:n) or PMOS (:p) channel
    def gate_pad(strip, i, band, y)
      band == :n ? n_gate_to(strip, i, y) : p_gate_to(strip, i, y)
      poly_contact_wide(strip[:gate][i], y)
    end

    # Horizontal Metal1 line on a channel line, between two x (centres of what it joins, plus their reach)
    def hline(x1, x2, y)
      x1, x2 = [x1, x2].minmax
      box("Metal1", x1, y - LINE_HALF, x2, y + LINE_HALF)
    end

    # Source or drain column carried up from the NMOS, or down from the PMOS, to a channel line
    def n_rise(strip, x, y)
      column(x, strip[:n][:top], y + LINE_HALF)
    end

    def p_drop(strip, x, y)
      column(x, y - LINE_HALF, strip[:p][:bottom])
    end

    # Metal2 bridge from the NMOS column to the PMOS column at x, with a Via1 on each column and one on every
    # channel line listed
    def bridge_column(strip, x, lines = [])
      n_y = strip[:n][:bottom] + [(strip[:n][:top] - strip[:n][:bottom]) / 2, BRIDGE_VIA_IN].min
      p_y = strip[:p][:top] - [(strip[:p][:top] - strip[:p][:bottom]) / 2, BRIDGE_VIA_IN].min
      bridge_via(x, n_y, false)
      bridge_via(x, p_y, false)
      lines.each { |y| bridge_via(x, y, true) }
      stub(strip, x, :n) if strip[:n][:top] - strip[:n][:bottom] < STUB_BELOW
      stub(strip, x, :p) if strip[:p][:top] - strip[:p][:bottom] < STUB_BELOW
      half = VIA1 / 2 + VIA1_ENCLOSURE
      box("Metal2", x - half, n_y - VIA_PAD_HALF, x + half, p_y + VIA_PAD_HALF)
    end

    # A 0.42 um column that joins nothing else on Metal1 falls short of M1.d (0.09 um2), so it is carried
    # towards its rail
    def stub(strip, x, band)
      if band == :n
        column(x, VSS_RAIL[1] + METAL1_SPACE, strip[:n][:top])
      else
        column(x, strip[:p][:bottom], VDD_RAIL[0] - METAL1_SPACE)
      end
    end

    # A GatPoly run at x between channel lines, contacted on each
    def poly_run(x, ys)
      low, high = ys.minmax
      box("GatPoly", x - RUN_HALF, low, x + RUN_HALF, high)
      ys.each { |y| poly_contact_wide(x, y) }
    end

    # Rail poly line between the outer edges of two gates
    def rail_poly(rail, x1, x2)
      y1, y2 = rail
      box("GatPoly", x1, y1, x2, y2)
    end

    # The x of a run centred in the gap after a strip
    def gap_centre(strip, gap = STRIP_GAP)
      strip[:right] + gap / 2
    end
  end

  # Horizontal room that Gat.b asks between two poly shapes whose facing edges are dy apart vertically,
  # rounded up to the 5 nm grid
  def self.beside(dy, space = POLY_SPACE)
    return 0 if dy >= space
    (Math.sqrt(space**2 - dy**2) / 5.0).ceil * 5
  end

  # Clock buffer CN = !CLK, CP = !CN (N1 N2, P1 P2). Columns CN | CLK | VSS | CN | CP. The second gate is CN,
  # and N1's and P1's drains reach it on the NMOS middle and PMOS high lines. CLK is left to the cell.
  def self.clock_buffer(cell, left)
    clock = cell.strip("clock", CLOCK, 2, left)
    k = clock[:x]
    cell.to_vss(k[1], clock[:n])
    cell.to_vdd(k[1], clock[:p])
    cell.straight(clock, 0)
    cell.straight(clock, 1)

    cell.n_rise(clock, k[0], N_LINE[:mid])
    cell.gate_pad(clock, 1, :n, N_LINE[:mid])
    cell.hline(k[0] - LINE_HALF, clock[:gate][1] + REACH, N_LINE[:mid])
    cell.p_drop(clock, k[0], P_LINE[:high])
    cell.gate_pad(clock, 1, :p, P_LINE[:high])
    cell.hline(k[0] - LINE_HALF, clock[:gate][1] + REACH, P_LINE[:high])
    clock
  end

  # Scan multiplexer right of a clock buffer, SE inverter (N16 P16) and transmission gates (N17 P17 for D,
  # N18 P18 for SI). Strips and their columns:
  #   inverter  VSS/VDD | SE | SEB
  #   mux       D | N17 SEB, P17 SE | DM | N18 SE, P18 SEB | SI
  # SE crosses the rail on the inverter's gate and on a jog under the rail from N18's gate to P17's, SEB and D
  # on runs between the strips, SI on a bridge. reset_latches takes DM from the middle column; SE is left on
  # the PMOS high line and D and SI on their NMOS columns for the cell's pins.
  def self.scan_mux(cell, clock, gap = STRIP_GAP)
    n_low, n_mid = N_LINE.values_at(:low, :mid)
    p_low, p_mid, p_high = P_LINE.values_at(:low, :mid, :high)
    reach = REACH
    pad = 2 * PAD_HALF

    inverter = cell.strip("scan inverter", SMALL, 1, cell.strip_after(clock, gap))
    i = inverter[:x]
    cell.to_vss(i[0], inverter[:n])
    cell.to_vdd(i[0], inverter[:p])
    cell.straight(inverter, 0)

    # The SEB and D runs share the gap between the strips, so it grows past Act.b. Each run stands as near its
    # left neighbour as Gat.b allows, with their pads one line apart.
    seb_x = inverter[:gate][0] + pad + beside(p_mid - p_high - pad)
    d_x = seb_x + pad + beside(n_mid - n_low - pad)
    mux_gate = d_x + pad + beside(n_mid - n_low - pad)
    left = [mux_gate - GATE_OFFSET - GATE_LENGTH / 2, cell.strip_after(inverter, gap)].max
    mux = cell.strip("scan mux", SMALL, 2, left)
    x = mux[:x]

    # SE: the inverter's gate to P17 on the PMOS high line, P17's gate jogging under the rail to N18's
    jog = [(VREF_RAIL.sum - GATE_LENGTH) / 2, (VREF_RAIL.sum + GATE_LENGTH) / 2]
    cell.n_gate_to(mux, 1, jog[1])
    cell.p_gate_to(mux, 0, jog[0])
    cell.box("GatPoly", mux[:p][:gates][0][0], jog[0], mux[:n][:gates][1][1], jog[1])
    cell.gate_pad(inverter, 0, :p, p_high)
    cell.gate_pad(mux, 0, :p, p_high)
    cell.hline(inverter[:gate][0] - reach, mux[:gate][0] + reach, p_high)

    # SEB: the inverter's drain to N17 and P18
    cell.poly_run(seb_x, [n_mid, p_mid])
    cell.n_rise(inverter, i[1], n_mid)
    cell.gate_pad(mux, 0, :n, n_mid)
    cell.hline(i[1] - LINE_HALF, mux[:gate][0] + reach, n_mid)
    cell.p_drop(inverter, i[1], p_mid)
    cell.gate_pad(mux, 1, :p, p_mid)
    cell.hline(i[1] - LINE_HALF, mux[:gate][1] + reach, p_mid)

    # D
    cell.poly_run(d_x, [n_low, p_low])
    cell.n_rise(mux, x[0], n_low)
    cell.hline(d_x - reach, x[0] + LINE_HALF, n_low)
    cell.p_drop(mux, x[0], p_low)
    cell.hline(d_x - reach, x[0] + LINE_HALF, p_low)

    # SI
    cell.bridge_column(mux, x[2])

    { :inverter => inverter, :mux => mux }
  end

  # Master gate, latches with reset and outputs, right of a clock buffer. Strips and their columns:
  #   master  D | N4 CN, P4 CP | M | N8 CP, P8 CN | MF
  #   core    VSS/MF | MB | MF/MR | R | VSS/VDD | M | MB | N9 CP, P9 CN | S | N13 CN, P13 CP | SF | SB |
  #           SR/VDD | RESET_B | VSS/SF
  #   reset   R | RESET_B | VSS | S | SB
  #   output  Q | S | VSS | SB | Q_N
  # D and Q are left on their bridges and RESET_B on its PMOS high line for the cell's pins. Given a scan_mux,
  # the master follows the multiplexer and takes DM from its middle column in place of D.
  def self.reset_latches(cell, clock, gap = STRIP_GAP, mux = nil)
    n_low, n_mid, n_high = N_LINE.values_at(:low, :mid, :high)
    p_low, p_mid, p_high = P_LINE.values_at(:low, :mid, :high)
    reach = REACH
    via_reach = VIA_PAD_HALF

    master = cell.strip("master", SMALL, 2, cell.strip_after(mux ? mux[:mux] : clock, gap))
    core = cell.strip("core", SMALL, 7, cell.strip_after(master, gap))
    reset = cell.strip("reset", SMALL, 2, cell.strip_after(core, gap))
    output = cell.strip("output", OUTPUT, 2, cell.strip_after(reset, gap))
    k, m, c, r, o = [clock, master, core, reset, output].map { |s| s[:x] }

    # rails, and the inner nodes of the two series stacks
    [[core, 0], [core, 2], [core, 7], [reset, 1], [output, 1]].each { |s, i| cell.to_vss(s[:x][i], s[:n]) }
    [[core, 2], [core, 6], [reset, 1], [output, 1]].each { |s, i| cell.to_vdd(s[:x][i], s[:p]) }
    cell.stub(core, c[1], :p)
    cell.stub(core, c[6], :n)

    # straight gates
    [[core, 0], [core, 1], [core, 2], [core, 5], [core, 6], [reset, 0], [reset, 1], [output, 0],
     [output, 1]].each { |s, i| cell.straight(s, i) }

    # CN: from the clock's second gate along the rail poly lines to N4, N13, P8 and P9
    cell.rail_poly(VSS_POLY, clock[:n][:gates][1][0], core[:n][:gates][4][1])
    cell.rail_poly(VDD_POLY, clock[:p][:gates][1][0], core[:p][:gates][3][1])
    cell.n_gate_to(clock, 1, VSS_POLY[0])
    cell.p_gate_to(clock, 1, VDD_POLY[1])
    cell.n_gate_to(master, 0, VSS_POLY[0])
    cell.n_gate_to(core, 4, VSS_POLY[0])
    cell.p_gate_to(master, 1, VDD_POLY[1])
    cell.p_gate_to(core, 3, VDD_POLY[1])

    # CP: run after the clock, then the high lines to N8 and N9 and to P4 and P13
    cp_x = cell.gap_centre(clock, gap)
    cell.poly_run(cp_x, [n_low, n_high, p_mid])
    cell.n_rise(clock, k[2], n_low)
    cell.hline(k[2] - LINE_HALF, cp_x + reach, n_low)
    cell.p_drop(clock, k[2], p_mid)
    cell.hline(k[2] - LINE_HALF, cp_x + reach, p_mid)
    cell.column(cp_x, p_high - LINE_HALF, p_mid + LINE_HALF) unless mux
    cell.gate_pad(master, 1, :n, n_high)
    cell.gate_pad(core, 3, :n, n_high)
    cell.hline(cp_x - reach, core[:gate][3] + reach, n_high)
    cell.gate_pad(master, 0, :p, p_high)
    cell.gate_pad(core, 4, :p, p_high)
    if mux
      # SE holds the PMOS high line over the multiplexer, so P4's gate is carried down to the NMOS high line
      # and CP's PMOS line starts there
      left, right = master[:p][:gates][0]
      cell.box("GatPoly", left, n_high, right, p_high)
      cell.poly_contact_wide(master[:gate][0], n_high)
      cell.hline(master[:gate][0] - reach, core[:gate][4] + reach, p_high)
    else
      cell.hline(cp_x - LINE_HALF, core[:gate][4] + reach, p_high)
    end

    if mux
      # DM: the multiplexer's middle column to the master's first on the low lines, and a run in the gap
      dm = mux[:mux]
      dm_x = cell.gap_centre(dm, gap)
      cell.poly_run(dm_x, [n_low, p_low])
      cell.n_rise(dm, dm[:x][1], n_low)
      cell.n_rise(master, m[0], n_low)
      cell.hline(dm[:x][1] - LINE_HALF, m[0] + LINE_HALF, n_low)
      cell.p_drop(dm, dm[:x][1], p_low)
      cell.p_drop(master, m[0], p_low)
      cell.hline(dm[:x][1] - LINE_HALF, m[0] + LINE_HALF, p_low)
    else
      # D
      cell.bridge_column(master, m[0])
    end

    # M
    cell.bridge_column(master, m[1], [n_mid])
    cell.gate_pad(core, 2, :n, n_mid)
    cell.hline(m[1] - via_reach, core[:gate][2] + reach, n_mid)

    # MF: run after the master
    mf_x = cell.gap_centre(master, gap)
    cell.poly_run(mf_x, [n_low, p_low])
    cell.n_rise(master, m[2], n_low)
    cell.n_rise(core, c[1], n_low)
    cell.hline(m[2] - LINE_HALF, c[1] + LINE_HALF, n_low)
    cell.p_drop(master, m[2], p_low)
    cell.p_drop(core, c[0], p_low)
    cell.hline(m[2] - LINE_HALF, c[0] + LINE_HALF, p_low)

    # MB
    cell.bridge_column(core, c[3], [p_mid])
    cell.gate_pad(core, 0, :p, p_mid)
    cell.hline(core[:gate][0] - reach, c[3] + via_reach, p_mid)

    # R: the low line is taken by SF past S, so R steps down to the middle line there
    cell.gate_pad(core, 1, :p, p_low)
    cell.hline(core[:gate][1] - reach, c[4] + LINE_HALF, p_low)
    cell.column(c[4], p_mid - LINE_HALF, p_low + LINE_HALF)
    cell.hline(c[4] - LINE_HALF, r[0] + via_reach, p_mid)
    cell.bridge_column(reset, r[0], [p_mid])

    # S
    cell.bridge_column(core, c[4], [n_mid])
    cell.gate_pad(reset, 1, :n, n_mid)
    cell.gate_pad(output, 0, :n, n_mid)
    cell.hline(c[4] - via_reach, output[:gate][0] + reach, n_mid)

    # SF: run after the core
    sf_x = cell.gap_centre(core, gap)
    cell.poly_run(sf_x, [n_low, p_low])
    cell.n_rise(core, c[5], n_low)
    cell.hline(c[5] - LINE_HALF, sf_x + reach, n_low)
    cell.p_drop(core, c[5], p_low)
    cell.p_drop(core, c[7], p_low)
    cell.hline(c[5] - LINE_HALF, sf_x + reach, p_low)

    # SB
    cell.bridge_column(reset, r[2], [n_high])
    cell.gate_pad(core, 5, :n, n_high)
    cell.gate_pad(output, 1, :n, n_high)
    cell.hline(core[:gate][5] - reach, output[:gate][1] + reach, n_high)

    # RESET_B
    cell.gate_pad(core, 6, :p, p_high)
    cell.gate_pad(reset, 0, :p, p_high)
    cell.hline(core[:gate][6] - reach, reset[:gate][0] + reach, p_high)

    # Q, and Q_N on a run right of the outputs, clear of the SB pad by Gat.b
    cell.bridge_column(output, o[0])
    qn_x = output[:gate][1] + PAD_HALF + POLY_SPACE + PAD_HALF
    cell.poly_run(qn_x, [n_mid, p_high])
    cell.n_rise(output, o[2], n_mid)
    cell.hline(o[2] - LINE_HALF, qn_x + reach, n_mid)
    cell.p_drop(output, o[2], p_high)
    cell.hline(o[2] - LINE_HALF, qn_x + reach, p_high)

    { :master => master, :core => core, :reset => reset, :output => output, :right => qn_x + PAD_HALF }
  end
end
