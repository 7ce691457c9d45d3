// Athlix sinc3 decimator

module athlix_sinc3 #(
  parameter int WIDTH = 22,
  parameter int RATIO = 128,
  parameter int FIRST_WORD = 4
) (
  input  logic             clk_l,
  input  logic             en_l,
  input  logic             rst_n,
  input  logic             dout,
  output logic [WIDTH-1:0] data,
  output logic             data_strobe,
  output logic             data_ready
);

  localparam int PHASE_BITS = $clog2(RATIO);
  localparam int COUNT_BITS = $clog2(FIRST_WORD + 1);

  // en_l low or rst_n low clears every register at once, clock running or not
  logic clear_n;
  assign clear_n = en_l & rst_n;

  // Synchronise the release to clk_l
  logic [1:0] sync;
  logic run;

  always_ff @(negedge clk_l or negedge clear_n) begin
    if (!clear_n) sync <= '0;
    else sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // Integrators at the modulator rate, wrapping modulo 2^WIDTH
  logic [WIDTH-1:0] integral1, integral2, integral3;

  always_ff @(negedge clk_l or negedge clear_n) begin
    if (!clear_n) begin
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
    end else if (run) begin
      integral1 <= integral1 + WIDTH'(dout);
      integral2 <= integral2 + integral1;
      integral3 <= integral3 + integral2;
    end
  end

  // Decimation phase, counted from the release
  logic [PHASE_BITS-1:0] phase;
  logic decimate;

  always_ff @(negedge clk_l or negedge clear_n) begin
    if (!clear_n) phase <= '0;
    else if (run) phase <= phase + 1'b1;
  end

  assign decimate = run && (phase == PHASE_BITS'(RATIO - 1));

  // Differentiators at the word rate
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] difference1, difference2, difference3;

  assign difference1 = integral3 - delay1;
  assign difference2 = difference1 - delay2;
  assign difference3 = difference2 - delay3;

  always_ff @(negedge clk_l or negedge clear_n) begin
    if (!clear_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (decimate) begin
      delay1 <= integral3;
      delay2 <= difference1;
      delay3 <= difference2;
    end
  end

  // Count words until the first whose impulse response lies wholly after the release. With
  // the first sample taken as sample 0, word k spans samples 128 k - 385 to 128 k - 4, so the
  // third still reaches one sample back before it and the fourth is the first taken.
  logic [COUNT_BITS-1:0] words;
  logic settled;

  assign settled = (words == COUNT_BITS'(FIRST_WORD - 1));

  always_ff @(negedge clk_l or negedge clear_n) begin
    if (!clear_n) begin
      words <= '0;
      data <= '0;
      data_strobe <= 1'b0;
      data_ready <= 1'b0;
    end else begin
      data_strobe <= decimate && (settled || data_ready);
      if (decimate && !settled && !data_ready) words <= words + 1'b1;
      if (decimate && (settled || data_ready)) begin
        data <= difference3;
        data_ready <= 1'b1;
      end
    end
  end

endmodule
