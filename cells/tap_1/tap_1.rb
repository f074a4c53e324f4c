# encoding: UTF-8
# tap_1: substrate and well ties for the tapless cells, six sites wide
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

Flipcapture.build("tap_1", 6, __FILE__) do |cell|
  width = cell.width

  cell.rails
  cell.wells(3250)

  # substrate tie, its Metal1 merged with the VSS rail
  # Its pSD (0.03 um past the Activ) stays 0.16 um above the cell edge, so a tie in the flipped row at any
  # offset is at least the 0.31 um of pSD.b away.
  ptap_x = (width - 1200) / 2
  ptap_y = 190
  cell.device("ptap1", { "w" => "1.2u", "l" => "0.3u" }, ptap_x, ptap_y)

  # well tie; the PCell's nBuLay (0.24 um around the tie) ends 0.75 um inside the cell top
  ntap_x = (width - 520) / 2
  ntap_y = 3530
  cell.device("ntap1", { "w" => "0.52u", "l" => "0.52u" }, ntap_x, ntap_y)
  cell.box("Metal1", ntap_x + 180, ntap_y + 130, ntap_x + 340, Flipcapture::VDD_RAIL[0])
end
