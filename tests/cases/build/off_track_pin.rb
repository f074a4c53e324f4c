# encoding: UTF-8
# Written for tests/test_build.py: a pin on track 6, which the VREF rail takes.
load File.join(File.dirname(__FILE__), "..", "..", "..", "layout", "template.rb")

Flipcapture.build("off_track_pin", 4, __FILE__) do |cell|
  cell.rails
  cell.track_pin("A", 6, 200, 700)
end
