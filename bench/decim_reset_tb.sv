// Athlix decimator reset test

`timescale 1ns / 1fs

module athlix_decim_reset_tb #(
  parameter int SEED = 11,
  parameter int SHOWN = 4
);

  localparam real PERIOD = 976.5625;
  localparam real GUARD = 20.0;
  localparam real SETTLE = 5.0;
  localparam real CLEAR_SETTLE = 1.0;
  localparam int WIDTH = 22;
  localparam int UNITS = 4;

  // Power-up levels, set without an event. Decimators 0 to 2 are cleared by rst_n with clk_l
  // high, low and unknown, and decimator 3 by en_l.
  logic [UNITS-1:0] clk_l = 4'b1x01;
  logic [UNITS-1:0] en_l = 4'bxx11;
  logic [UNITS-1:0] rst_n = 4'b1xxx;
  logic dout;
  wire [UNITS*WIDTH-1:0] data;
  wire [UNITS-1:0] data_strobe, data_ready;
  wire [UNITS*(WIDTH+2)-1:0] outputs = {data, data_strobe, data_ready};

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    athlix_sinc3 dut (
      .clk_l(clk_l[unit]), .en_l(en_l[unit]), .rst_n(rst_n[unit]), .dout,
      .data(data[unit*WIDTH +: WIDTH]), .data_strobe(data_strobe[unit]),
      .data_ready(data_ready[unit])
    );
  end

  // Count unknown output bits over every check
  int unknown_outputs = 0, checks = 0, shown = 0;
  bit watching = 1'b0;

  task automatic check(input string label);
    int found = 0;
    for (int position = 0; position < $bits(outputs); position++)
      if ($isunknown(outputs[position])) found++;
    checks++;
    unknown_outputs += found;
    if (found > 0 && shown < SHOWN) begin
      shown++;
      $display("unknown: %0d output bits %s at %.3f us", found, label, $realtime / 1000.0);
    end
  endtask

  // After the first clear, every clk_l edge too
  always @(clk_l[0]) if (watching) begin
    #(SETTLE);
    check("after a clock edge");
  end

  // Stimulus helpers
  integer seed;

  function automatic real uniform();
    return (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  // A delay into the coming period at least GUARD from its edges, in its high or low half
  function automatic real phase(input bit high);
    return GUARD + (PERIOD / 2.0 - 2.0 * GUARD) * uniform() + (high ? 0.0 : PERIOD / 2.0);
  endfunction

  // Whole periods from a rising edge; dout changes a little after it
  task automatic run(input int periods);
    repeat (periods) begin
      clk_l = '1;
      dout <= #(3.0) $random(seed);
      #(PERIOD / 2.0);
      clk_l = '0;
      #(PERIOD / 2.0);
    end
  endtask

  // A conversion cut short by en_l after some falling clk_l edges, in a high or a low half
  task automatic cut(input int edges, input bit high);
    real fall;
    en_l <= #(phase(1'b0)) '1;
    run(1);
    run(high ? edges : edges - 1);
    fall = phase(high);
    en_l <= #(fall) '0;
    fork
      run(3);
      begin
        #(fall + CLEAR_SETTLE);
        check($sformatf("after en_l fell %0d edges into a conversion", edges));
      end
    join
  endtask

  // The same with rst_n
  task automatic reset(input int periods, input bit high);
    real fall;
    run(periods);
    fall = phase(high);
    rst_n <= #(fall) '0;
    rst_n <= #(fall + PERIOD) '1;
    fork
      run(3);
      begin
        #(fall + CLEAR_SETTLE);
        check($sformatf("after rst_n fell %0d periods on", periods));
      end
    join
  endtask

  initial begin
    seed = SEED;

    // Clear from the power-up state with no clock edge
    #100;
    $display("%0d of %0d output bits unknown at power-up", $countbits(outputs, 1'bx, 1'bz),
             $bits(outputs));
    rst_n[2:0] = '0;
    en_l[3] = 1'b0;
    #(CLEAR_SETTLE);
    check("after rst_n or en_l was asserted at power-up");
    #100;
    check("with the clear held");

    // Common clock and release
    clk_l = '1;
    rst_n = '1;
    en_l = '0;
    watching = 1'b1;
    run(2);

    // en_l falls at points of a conversion
    cut(0, 1'b1);
    cut(1, 1'b0);
    cut(2, 1'b1);
    cut(3, 1'b0);
    cut(64, 1'b1);
    cut(130, 1'b0);
    cut(386, 1'b1);
    cut(514, 1'b0);
    cut(514, 1'b1);
    cut(700, 1'b0);
    cut(1100, 1'b1);

    // rst_n asserted during conversions
    en_l <= #(phase(1'b0)) '1;
    reset(5, 1'b1);
    reset(600, 1'b0);
    reset(1000, 1'b1);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
