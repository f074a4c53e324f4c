# encoding: UTF-8
# fill_1: rails and wells, one site
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

Flipcapture.build("fill_1", 1, __FILE__) do |cell|
  cell.rails
  cell.wells
end
