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

  n, p = cell.device_pair(NMOS, PMOS, ACTIV_LEFT)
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

  # X: drains to a GatPoly run right of the devices
  cell.drain_run("X", n[:columns][2], n, p, X_TRACK, X_HIGH_TRACK)
end
