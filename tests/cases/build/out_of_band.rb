# encoding: UTF-8
# Written for tests/test_build.py: an NMOS whose Activ reaches past the top of the NMOS band.
load File.join(File.dirname(__FILE__), "..", "..", "..", "layout", "template.rb")

Flipcapture.build("out_of_band", 4, __FILE__) do |cell|
  cell.rails
  cell.mos("N1", "nmos", 1000, 130, 1, 240, 1300)
end
