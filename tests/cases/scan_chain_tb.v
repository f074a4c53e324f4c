// Scan test of four sdfrbp_1 in one chain, compiled with a model by flipcapture.scan
`timescale 1ns / 1ps
module scan_chain_tb;
  localparam WATCHDOG_CYCLES = 40;

  reg clock = 1'b0;
  reg reset_b = 1'b1;
  reg scan_enable = 1'b0;
  reg scan_in = 1'b1;
  reg [3:0] data = 4'b1111;
  wire [3:0] q;
  wire [3:0] q_n;
  wire scan_out = q[3];

  integer cycle = 0;
  integer compared = 0;
  integer mismatches = 0;

  sdfrbp_1 flop0 (.D(data[0]), .SI(scan_in), .SE(scan_enable), .CLK(clock), .RESET_B(reset_b), .Q(q[0]), .Q_N(q_n[0]));
  sdfrbp_1 flop1 (.D(data[1]), .SI(q[0]), .SE(scan_enable), .CLK(clock), .RESET_B(reset_b), .Q(q[1]), .Q_N(q_n[1]));
  sdfrbp_1 flop2 (.D(data[2]), .SI(q[1]), .SE(scan_enable), .CLK(clock), .RESET_B(reset_b), .Q(q[2]), .Q_N(q_n[2]));
  sdfrbp_1 flop3 (.D(data[3]), .SI(q[2]), .SE(scan_enable), .CLK(clock), .RESET_B(reset_b), .Q(q[3]), .Q_N(q_n[3]));

  // 10 ns clock. Inputs change and outputs are read on the falling edge, 5 ns clear of either rising
  // edge, far outside every setup, hold, recovery and removal window of the model.
  always #5 clock = ~clock;

  // watchdog
  always @(posedge clock) begin
    cycle = cycle + 1;
    if (cycle > WATCHDOG_CYCLES) begin
      $display("scan chain: watchdog: the sequence has not ended after %0d cycles", WATCHDOG_CYCLES);
      $finish;
    end
  end

  task check(input [8 * 9 - 1:0] phase, input integer flop, input expected);
    begin
      compared = compared + 1;
      if (q[flop] !== expected) begin
        mismatches = mismatches + 1;
        $display("scan chain: mismatch in %0s at cycle %0d, flop %0d: expected %b, got %b", phase, cycle, flop, expected, q[flop]);
      end
    end
  endtask

  // one clock with SE high, then scan_out against its expected bit
  task shift(input [8 * 9 - 1:0] phase, input scan_bit, input expected);
    begin
      scan_in = scan_bit;
      @(negedge clock);
      check(phase, 3, expected);
    end
  endtask

  initial begin
    // reset with D and SI high, so that only RESET_B can clear the chain
    @(negedge clock);
    reset_b = 1'b0;
    // a model whose reset never acts waits here until the watchdog ends the run
    wait (q === 4'b0000);
    @(negedge clock);
    reset_b = 1'b1;
    data = 4'b0000;
    scan_enable = 1'b1;
    check("reset", 0, 1'b0);
    check("reset", 1, 1'b0);
    check("reset", 2, 1'b0);
    check("reset", 3, 1'b0);

    // shift 10110010 in from SI; scan_out shows it three clocks late
    shift("shift in", 1'b1, 1'b0);
    shift("shift in", 1'b0, 1'b0);
    shift("shift in", 1'b1, 1'b0);
    shift("shift in", 1'b1, 1'b1);
    shift("shift in", 1'b0, 1'b0);
    shift("shift in", 1'b0, 1'b1);
    shift("shift in", 1'b1, 1'b1);
    shift("shift in", 1'b0, 1'b0);

    // capture 1101 on D over the chain's 0010, so that every flop changes
    scan_enable = 1'b0;
    data = 4'b1101;
    @(negedge clock);
    check("capture", 0, 1'b1);
    check("capture", 1, 1'b0);
    check("capture", 2, 1'b1);
    check("capture", 3, 1'b1);

    // shift the captured word out, flop 2 first, with 0110 behind it
    scan_enable = 1'b1;
    data = 4'b0000;
    shift("shift out", 1'b0, 1'b1);
    shift("shift out", 1'b1, 1'b0);
    shift("shift out", 1'b1, 1'b1);
    shift("shift out", 1'b0, 1'b0);

    $display("scan chain: %0d bits compared, %0d mismatches", compared, mismatches);
    $finish;
  end
endmodule
