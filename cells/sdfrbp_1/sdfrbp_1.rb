# encoding: UTF-8
# sdfrbp_1: scan flip-flop with active-low reset, 28 sites wide (layout/flop.rb draws the strips).
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")
load File.join(File.dirname(__FILE__), "..", "..", "layout", "flop.rb")

SITES = 28
# The clock PMOS is 0.64 um, so its PCell's pSD ends 0.31 um above a neighbouring tap's and must not
# reach past the cell's left edge (pSD.b); 0.18 um keeps it inside.
ACTIV_LEFT = 180
CLK_TRACK = 5
D_TRACK = 2
SI_TRACK = 2
SE_TRACK = 7
Q_TRACK = 2
RESET_B_TRACK = 7

Flipcapture.build("sdfrbp_1", SITES, __FILE__) do |cell|
  t = Flipcapture
  half = t::LINE_HALF

  cell.rails
  cell.wells
  clock = t.clock_buffer(cell, ACTIV_LEFT)
  scan = t.scan_mux(cell, clock)
  flop = t.reset_latches(cell, clock, t::STRIP_GAP, scan)
  inverter, mux = scan.values_at(:inverter, :mux)
  core, reset, output = flop.values_at(:core, :reset, :output)
  if flop[:right] > cell.width - t::KEEPOUT["GatPoly"]
    cell.fail_build("the Q_N run ends at x = #{flop[:right]} nm, past the side keep-out")
  end

  # CLK on the clock's first gate
  cell.gate_pad(clock, 0, :n, t.track_y(CLK_TRACK))
  cell.track_pin("CLK", CLK_TRACK, 190, clock[:gate][0] + 320)

  # D reaches left over the gap to the Metal2 track before its column; SI covers the track after its own
  cell.track_pin("D", D_TRACK, mux[:x][0] - 460, mux[:x][0] + half)
  cell.track_pin("SI", SI_TRACK, mux[:x][2] - half, mux[:x][2] + 250)
  cell.track_pin("SE", SE_TRACK, inverter[:gate][0] - t::REACH, mux[:gate][0] + t::REACH)

  # Q and Q_N on their NMOS columns
  q_x = output[:x][0]
  cell.track_pin("Q", Q_TRACK, q_x - half, q_x + 245)
  qn_x = output[:x][2]
  cell.track_pin("Q_N", Q_TRACK, qn_x - half, qn_x + 215)

  cell.track_pin("RESET_B", RESET_B_TRACK, core[:gate][6] - t::REACH, reset[:gate][0] + t::REACH)
end
