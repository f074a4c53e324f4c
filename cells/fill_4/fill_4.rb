# encoding: UTF-8
# fill_4: rails and wells, four sites
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

Flipcapture.build("fill_4", 4, __FILE__) do |cell|
  cell.rails
  cell.wells
end
