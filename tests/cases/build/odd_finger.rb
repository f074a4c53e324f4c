# encoding: UTF-8
# Written for tests/test_build.py: a finger width off the 10 nm grid, which the kit's PCells draw broken.
load File.join(File.dirname(__FILE__), "..", "..", "..", "layout", "template.rb")

Flipcapture.build("odd_finger", 4, __FILE__) do |cell|
  cell.rails
  cell.mos("P1", "pmos", 455, 130, 1, 240, 3000)
end
