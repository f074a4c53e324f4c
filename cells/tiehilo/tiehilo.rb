# encoding: UTF-8
# tiehilo: HI and LO ties in one cell, four sites wide (doc/logic_cells.rst, Layout).
#
# Both gates run straight across the VREF rail. GL is the NMOS diode's gate and the HI pull-up's, GH
# the PMOS diode's gate and the LO pull-down's, so neither output reaches a gate.
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

# Sizes of cells/tiehilo/tiehilo.spice, nm: finger width, length, fingers of one PCell
NMOS = [740, 130, 2]
PMOS = [1000, 130, 2]

ACTIV_LEFT = 300
LO_TRACK = 3
HI_TRACK = 9

Flipcapture.build("tiehilo", 4, __FILE__) do |cell|
  t = Flipcapture
  half = t::CONT / 2
  reach = half + t::M1_ENDCAP

  cell.rails
  cell.wells

  # NMOS: GL | GL gate | VSS | GH gate | LO; PMOS: HI | GL gate | VDD | GH gate | GH
  n, p = cell.device_pair(NMOS, PMOS, ACTIV_LEFT)
  cell.to_vss(n[:columns][1], n)
  cell.to_vdd(p[:columns][1], p)

  # GL diode: its gate contacted above the NMOS, joined to the first NMOS column
  gl_x = n[:gates][0][1] - 65
  gl_y = n[:top] + 360
  cell.poly_contact_wide(gl_x, gl_y)
  gl_column = n[:columns][0]
  cell.column(gl_column, n[:top], gl_y + half)
  cell.box("Metal1", gl_column - half, gl_y - half, gl_x + reach, gl_y + half)

  # GH diode: its gate contacted below the PMOS, joined to the last PMOS column
  gh_x = p[:gates][1][0] + 65
  gh_y = p[:bottom] - 300
  cell.poly_contact_wide(gh_x, gh_y)
  gh_column = p[:columns][2]
  cell.column(gh_column, gh_y - half, p[:bottom])
  cell.box("Metal1", gh_x - reach, gh_y - half, gh_column + half, gh_y + half)

  # outputs on their columns
  cell.track_pin("LO", LO_TRACK, n[:columns][2] - half, n[:columns][2] + half)
  cell.track_pin("HI", HI_TRACK, p[:columns][0] - half, p[:columns][0] + half)
end
