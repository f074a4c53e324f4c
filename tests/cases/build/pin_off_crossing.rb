# encoding: UTF-8
# Written for tests/test_build.py: a pin that stops 10 nm short of the Metal2 tracks on either side
load File.join(File.dirname(__FILE__), "..", "..", "..", "layout", "template.rb")

Flipcapture.build("pin_off_crossing", 3, __FILE__) do |cell|
  cell.rails
  cell.track_pin("A", 5, 490, 950)
end
