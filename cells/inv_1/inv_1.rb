# encoding: UTF-8
# inv_1: one-finger inverter, three sites wide (doc/logic_cells.rst, Layout).
#
# A is contacted on the gate between the NMOS and the VREF rail. Y joins the two drains through a GatPoly
# run right of the devices, so the cell has no Metal2.
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

# Sizes of cells/inv_1/inv_1.spice, nm: finger width, length, fingers
NMOS = [740, 130, 1]
PMOS = [1120, 130, 1]

ACTIV_LEFT = 120
A_TRACK = 5
Y_TRACK = 4
Y_HIGH_TRACK = 9

Flipcapture.build("inv_1", 3, __FILE__) do |cell|
  t = Flipcapture

  cell.rails
  cell.wells

  n, p = cell.device_pair(NMOS, PMOS, ACTIV_LEFT)
  cell.to_vss(n[:columns][0], n)
  cell.to_vdd(p[:columns][0], p)

  # A: contact on the gate above the NMOS
  gate = n[:gates][0]
  a_x = gate[1] - 65
  a_y = t.track_y(A_TRACK)
  cell.poly_contact_wide(a_x, a_y)
  cell.track_pin("A", A_TRACK, 190, 780)

  # Y: drains to a GatPoly run right of the devices
  cell.drain_run("Y", n[:columns][1], n, p, Y_TRACK, Y_HIGH_TRACK)
end
