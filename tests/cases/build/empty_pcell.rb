load File.join(File.dirname(__FILE__), "..", "..", "..", "layout", "template.rb")

# No encoding comment, so KLayout hands the kit's PCell its parameters as bytes and it draws nothing.
Flipcapture.build("empty_pcell", 4, __FILE__) do |cell|
  cell.rails
  cell.device("ntap1", { "w" => "0.52u", "l" => "0.52u" }, 500, 3530)
end
