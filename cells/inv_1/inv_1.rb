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
  half = t::CONT / 2

  cell.rails
  cell.wells

  n = cell.mos("NMOS", "nmos", *NMOS, ACTIV_LEFT, t::NMOS_BAND[0])
  p = cell.mos("PMOS", "pmos", *PMOS, ACTIV_LEFT, t::PMOS_BAND[1] - PMOS[0])
  cell.join_gates(n, p)
  cell.to_vss(n[:columns][0], n)
  cell.to_vdd(p[:columns][0], p)

  # A: contact on the gate above the NMOS
  gate = n[:gates][0]
  a_x = gate[1] - 65
  a_y = t.track_y(A_TRACK)
  cell.poly_contact_wide(a_x, a_y)
  cell.track_pin("A", A_TRACK, 190, 780)

  # Y: drains to a GatPoly run right of the devices, contacted level with each drain line
  run_x = n[:right] + 140 + half
  low_y = t.track_y(Y_TRACK)
  high_y = t.track_y(Y_HIGH_TRACK)
  drain = n[:columns][1]
  cell.column(drain, n[:top], low_y + half)
  cell.poly_contact_wide(run_x, low_y)
  cell.poly_contact_wide(run_x, high_y)
  cell.box("GatPoly", run_x - 80, low_y, run_x + 80, high_y)
  cell.box("Metal1", drain - half, high_y - half, run_x + half + t::M1_ENDCAP, high_y + half)
  cell.track_pin("Y", Y_TRACK, drain - half, run_x + half + t::M1_ENDCAP)
end
