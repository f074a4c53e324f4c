# encoding: UTF-8
# buf_2: two inverters on one diffusion per band, four sites wide (doc/logic_cells.rst, Layout).
#
# Columns from the left: N1, the rail, X. A is contacted on the first gate above the NMOS. N1 reaches
# the second gate below the PMOS and crosses the rail on a Metal2 bridge, and X joins its drains through
# a GatPoly run right of the devices.
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

# Sizes of cells/buf_2/buf_2.spice, nm: finger width, length, fingers of one PCell
NMOS = [1240, 130, 2]
PMOS = [1240, 130, 2]

ACTIV_LEFT = 120
A_TRACK = 5
N1_TRACK = 7
X_TRACK = 4
X_HIGH_TRACK = 9

Flipcapture.build("buf_2", 4, __FILE__) do |cell|
  t = Flipcapture
  half = t::CONT / 2
  reach = half + t::M1_ENDCAP

  cell.rails
  cell.wells

  n = cell.mos("NMOS", "nmos", *NMOS, ACTIV_LEFT, t::NMOS_BAND[0])
  p = cell.mos("PMOS", "pmos", *PMOS, ACTIV_LEFT, t::PMOS_BAND[1] - PMOS[0])
  cell.join_gates(n, p)
  cell.to_vss(n[:columns][1], n)
  cell.to_vdd(p[:columns][1], p)

  # A on the first gate, above the NMOS
  a_x = n[:gates][0][1] - 65
  cell.poly_contact_wide(a_x, t.track_y(A_TRACK))
  cell.track_pin("A", A_TRACK, 190, 780)

  # N1: the first PMOS column down to a contact on the second gate, and across the rail on Metal2
  n1_x = n[:columns][0]
  n1_y = t.track_y(N1_TRACK)
  gate_x = p[:gates][1][0] + 65
  cell.poly_contact_wide(gate_x, n1_y)
  cell.column(n1_x, n1_y - half, p[:bottom])
  cell.box("Metal1", n1_x - half, n1_y - half, gate_x + reach, n1_y + half)
  cell.bridge(n1_x, n[:top] - 250, p[:bottom] + 250)

  # X: drains to a GatPoly run right of the devices, contacted level with each drain line
  run_x = n[:right] + 140 + half
  low_y = t.track_y(X_TRACK)
  high_y = t.track_y(X_HIGH_TRACK)
  drain = n[:columns][2]
  cell.poly_contact_wide(run_x, low_y)
  cell.poly_contact_wide(run_x, high_y)
  cell.box("GatPoly", run_x - 80, low_y, run_x + 80, high_y)
  cell.box("Metal1", drain - half, high_y - half, run_x + reach, high_y + half)
  cell.track_pin("X", X_TRACK, drain - half, run_x + reach)
end
