# encoding: UTF-8
# inv_4: two-finger inverter, four sites wide (doc/logic_cells.rst, Layout).
#
# Y is the shared drain in the middle, so the two drains meet over a Metal2 bridge on the Y column.
# A is contacted on a GatPoly bar that joins the gates above the NMOS.
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

# Sizes of cells/inv_4/inv_4.spice, nm: finger width, length, fingers
NMOS = [1240, 130, 2]
PMOS = [1610, 130, 2]

ACTIV_LEFT = 300
A_TRACK = 5
Y_TRACK = 3

Flipcapture.build("inv_4", 4, __FILE__) do |cell|
  t = Flipcapture
  half = t::CONT / 2

  cell.rails
  cell.wells

  n, p = cell.device_pair(NMOS, PMOS, ACTIV_LEFT)
  [0, 2].each do |k|
    cell.to_vss(n[:columns][k], n)
    cell.to_vdd(p[:columns][k], p)
  end

  # A: a bar joining both gates, contacted left of the Y column
  a_x = n[:gates][0][1] - 65
  a_y = t.track_y(A_TRACK)
  bar = half + t::POLY_ENCLOSURE
  cell.box("GatPoly", a_x - bar, a_y - bar, n[:gates][1][1], a_y + bar)
  cell.poly_contact_wide(a_x, a_y)
  cell.track_pin("A", A_TRACK, 200, 800)

  # Y: the middle columns bridged across the rail
  y_x = n[:columns][1]
  cell.bridge(y_x, n[:top] - 250, p[:bottom] + 250)
  cell.track_pin("Y", Y_TRACK, y_x - half, y_x + half)
end
