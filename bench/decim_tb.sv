// Athlix decimator testbench

`timescale 1ns / 1fs

module athlix_decim_tb #(
  parameter int SEED = 2024,
  parameter int SHOWN = 4
);

  localparam real PERIOD = 976.5625;
  localparam real COMMON_MODE = 2.1;
  localparam real PI = 3.141592653589793;
  localparam int RATIO = 128;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int WIDTH = 22;
  localparam int CYCLES = 1000;
  localparam int MIN_READY_WORDS = 4;

  // A word loaded at a falling clk_l edge ends LATENCY samples before the one taken at that
  // edge, one sample for each integrator's register.
  localparam int LATENCY = 3;

  // en and rst_n change at least GUARD from a clock edge, where the synchroniser may take
  // either edge. Outputs are read SETTLE after an edge and after en_l or rst_n falls.
  localparam real GUARD = 20.0;
  localparam real SETTLE = 5.0;
  localparam real CLEAR_SETTLE = 1.0;

  // Failure kinds
  localparam int WORD = 0;
  localparam int HELD = 1;
  localparam int STROBE = 2;
  localparam int READY = 3;
  localparam int EARLY = 4;
  localparam int FALL = 5;
  localparam int SAMPLE = 6;
  localparam int SHORT = 7;
  localparam int KINDS = 8;

  // Bench signals
  real inp, inn;
  real iref = 5.0e-6, vdd = 3.3, vddl = 1.2, vss = 0.0;
  logic clk = 1'b0, en, rst_n = 1'b1;
  logic noisy_case = 1'b0;
  wire quiet_dout, noisy_dout, clk_l, en_l, noisy_clk_l, noisy_en_l;
  wire dout;
  wire [WIDTH-1:0] data;
  wire data_strobe, data_ready;

  // Modulator, without and with input noise
  athlix_dsm_model quiet (
    .inp, .inn, .clk, .en, .iref, .dout(quiet_dout), .clk_l, .en_l, .vdd, .vddl, .vss
  );

  athlix_dsm_model #(.NOISE_DENSITY(1.0e-6), .FLICKER_CORNER(1000.0), .SEED(SEED)) noisy (
    .inp, .inn, .clk, .en, .iref, .dout(noisy_dout), .clk_l(noisy_clk_l), .en_l(noisy_en_l),
    .vdd, .vddl, .vss
  );

  assign dout = noisy_case ? noisy_dout : quiet_dout;

  // Decimator, RTL or netlist
  athlix_sinc3 dut (.clk_l, .en_l, .rst_n, .dout, .data, .data_strobe, .data_ready);

  // Input: DC plus a tone, updated 32 times a period
  real dc = 0.0, amplitude = 0.0, frequency = 0.0, vin;

  initial forever begin
    vin = dc + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
    inp = COMMON_MODE + vin / 2.0;
    inn = COMMON_MODE - vin / 2.0;
    #(PERIOD / 32.0);
  end

  // Reference kernel: three boxcars of RATIO convolved
  longint kernel [TAPS];
  int first_ready;

  initial begin
    longint pair [2 * RATIO - 1];
    longint total;
    for (int i = 0; i < 2 * RATIO - 1; i++) pair[i] = 0;
    for (int i = 0; i < TAPS; i++) kernel[i] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++) pair[a + b]++;
    for (int i = 0; i < 2 * RATIO - 1; i++)
      for (int c = 0; c < RATIO; c++) kernel[i + c] += pair[i];
    total = 0;
    for (int i = 0; i < TAPS; i++) total += kernel[i];
    if (total != longint'(RATIO) ** 3) $fatal(1, "kernel sums to %0d", total);

    // The first word whose oldest sample is the first taken after the release
    first_ready = 1;
    while (oldest(first_ready) < 0) first_ready++;
  end

  function automatic int newest(input int word);
    return RATIO * word - 1 - LATENCY;
  endfunction

  function automatic int oldest(input int word);
    return newest(word) - (TAPS - 1);
  endfunction

  // Failures, the first few of each kind shown with their time
  string kind_name [KINDS] = '{
    "word value", "word held", "data_strobe level", "data_ready level",
    "first ready word before the release", "outputs after the clear", "dout sample",
    "episode too short"
  };
  int failures = 0;
  int kind_count [KINDS];

  initial for (int kind = 0; kind < KINDS; kind++) kind_count[kind] = 0;

  task automatic fail(input int kind, input string text);
    failures++;
    kind_count[kind]++;
    if (kind_count[kind] <= SHOWN)
      $display("failure: %s at %.3f us: %s", kind_name[kind], $realtime / 1000.0, text);
  endtask

  // Reference state from the bench's own view of en_l, rst_n and dout
  bit samples [$];
  int edges = 0;
  int word = 0;
  logic [WIDTH-1:0] expected_data = '0;
  logic expected_strobe = 1'b0, expected_ready = 1'b0;
  bit episode_open = 1'b0, brief_episode = 1'b0, ready_seen = 1'b0;
  int episodes = 0, ready_words = 0, words_checked = 0, checks = 0;
  real released;

  function automatic logic [WIDTH-1:0] convolve(input int word);
    longint sum = 0;
    for (int tap = 0; tap < TAPS; tap++) begin
      int index = newest(word) - tap;
      if (index >= 0 && samples[index]) sum += kernel[tap];
    end
    return WIDTH'(sum);
  endfunction

  // Close an episode: every full one must have checked enough ready words
  task automatic close_episode();
    if (episode_open)
      $display("  episode %0d, released at %.3f us: %0d ready words", episodes, released / 1000.0,
               ready_words);
    if (episode_open && !brief_episode && ready_words < MIN_READY_WORDS)
      fail(SHORT, $sformatf("episode %0d checked %0d ready words", episodes, ready_words));
    episode_open = 1'b0;
    brief_episode = 1'b0;
  endtask

  // Clear at once when en_l or rst_n falls
  always @(negedge en_l or negedge rst_n) begin
    close_episode();
    samples.delete();
    edges = 0;
    word = 0;
    expected_strobe = 1'b0;
    expected_ready = 1'b0;
    ready_seen = 1'b0;
  end

  // Count edges from the clear's end; sample dout from the one after the release
  always @(negedge clk_l) begin
    if (en_l === 1'b1 && rst_n === 1'b1) begin
      edges++;
      expected_strobe = 1'b0;
      if (edges == 2) begin
        episode_open = 1'b1;
        episodes++;
        ready_words = 0;
        released = $realtime;
      end
      if (edges > 2) begin
        if ($isunknown(dout)) fail(SAMPLE, $sformatf("dout %b at sample %0d", dout, edges - 3));
        samples.push_back(dout === 1'b1);
        if (samples.size() % RATIO == 0) begin
          word = samples.size() / RATIO;
          if (word >= first_ready) begin
            expected_data = convolve(word);
            expected_strobe = 1'b1;
            expected_ready = 1'b1;
            ready_words++;
            words_checked++;
          end
        end
      end
    end
  end

  // Compare the outputs after every clk_l edge
  task automatic check_outputs();
    checks++;
    if (data_ready !== expected_ready)
      fail(READY, $sformatf("data_ready %b, expected %b (word %0d)", data_ready, expected_ready,
                            word));
    if (data_strobe !== expected_strobe)
      fail(STROBE, $sformatf("data_strobe %b, expected %b (word %0d)", data_strobe,
                             expected_strobe, word));
    if (expected_ready && data !== expected_data)
      fail(expected_strobe ? WORD : HELD,
           $sformatf("word %0d: data %0d, expected %0d", word, data, expected_data));

    // The first word marked ready holds no sample from before the release
    if (data_ready === 1'b1 && !ready_seen) begin
      ready_seen = 1'b1;
      if (word < 1 || oldest(word) < 0)
        fail(EARLY, $sformatf("word %0d marked ready starts at sample %0d", word, oldest(word)));
    end
  endtask

  always @(clk_l) begin
    #(SETTLE);
    check_outputs();
  end

  // data_ready and data_strobe fall with en_l and rst_n
  always @(negedge en_l or negedge rst_n) begin
    #(CLEAR_SETTLE);
    if (data_ready !== 1'b0 || data_strobe !== 1'b0)
      fail(FALL, $sformatf("data_ready %b, data_strobe %b", data_ready, data_strobe));
  end

  // Stimulus helpers
  integer seed;

  function automatic real uniform();
    return (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic int pick(input int low, input int high);
    return low + ((($random(seed) & 32'h7fffffff)) % (high - low + 1));
  endfunction

  // A delay into the coming period at least GUARD from both of its edges
  function automatic real phase();
    real offset;
    offset = GUARD + (PERIOD / 2.0 - 2.0 * GUARD) * uniform();
    return uniform() < 0.5 ? offset : offset + PERIOD / 2.0;
  endfunction

  // Whole clock periods, each from a rising edge
  task automatic run(input int periods);
    repeat (periods) begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  endtask

  task automatic set_input(input real level, input real peak, input real hertz, input logic noisy);
    if (level + peak > 0.35 || level - peak < -0.35)
      $fatal(1, "input %.3f V with %.3f V peak is out of range", level, peak);
    dc = level;
    amplitude = peak;
    frequency = hertz;
    noisy_case = noisy;
  endtask

  // en rises at a random phase, then a conversion of several ready words
  task automatic power_up();
    en <= #(phase()) 1'b1;
    run(CYCLES + pick(0, 150));
  endtask

  // en falls at a random phase, and the clock runs on
  task automatic power_down(input int periods);
    en <= #(phase()) 1'b0;
    run(periods);
  endtask

  // Power-down with the clock stopped at a level; en rises during the stop
  task automatic stopped_clock(input logic level);
    real stop, rise;
    en <= #(phase()) 1'b0;
    run(pick(1, 4));
    stop = 2000.0 + 10000.0 * uniform();
    rise = stop * (0.2 + 0.75 * uniform());
    en <= #(rise) 1'b1;
    if (level) begin
      clk = 1'b1;
      #(stop);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end else begin
      #(stop);
    end
    $display("  clock held %b for %.2f us, en rose %.2f us into the stop", level, stop / 1000.0,
             rise / 1000.0);
    run(CYCLES + pick(0, 150));
  endtask

  // en low for less than one period, across a falling edge or inside one half
  task automatic short_low(input bit across);
    real start, width, offset;
    if (across) begin
      start = PERIOD / 2.0 - GUARD - (0.45 * PERIOD - GUARD) * uniform();
      width = PERIOD / 2.0 - start + GUARD + (0.45 * PERIOD - GUARD) * uniform();
    end else begin
      offset = (PERIOD / 4.0) * uniform();
      start = GUARD + offset + (uniform() < 0.5 ? 0.0 : PERIOD / 2.0);
      width = 1.0 + (PERIOD / 2.0 - 2.0 * GUARD - offset - 1.0) * uniform();
    end
    $display("  en low for %.1f ns from %.1f ns into the period", width, start);
    en <= #(start) 1'b0;
    en <= #(start + width) 1'b1;
    run(CYCLES + pick(0, 150));
  endtask

  // rst_n low from a random phase for some periods, then a conversion
  task automatic reset_pulse(input int periods);
    real start, finish;
    start = phase();
    finish = PERIOD * periods + phase();
    if (finish <= start) finish = finish + PERIOD;
    $display("  rst_n low for %.1f ns", finish - start);
    rst_n <= #(start) 1'b0;
    rst_n <= #(finish) 1'b1;
    run(CYCLES + pick(0, 150));
  endtask

  // Cases
  real levels [5] = '{-0.35, -0.1, 0.0, 0.2, 0.35};

  initial begin
    seed = SEED;

    // en_l from unknown to low clears the decimator
    #1 en = 1'b0;
    $display("first ready word %0d, its oldest sample %0d", first_ready, oldest(first_ready));
    run(4);

    foreach (levels[i]) begin
      $display("case: DC %.2f V", levels[i]);
      set_input(levels[i], 0.0, 0.0, 1'b0);
      power_up();
      power_down(pick(1, 16));
    end

    $display("case: tone 0.2 V peak, 1 kHz");
    set_input(0.0, 0.2, 1000.0, 1'b0);
    power_up();
    power_down(pick(1, 16));

    $display("case: DC 0.1 V with input noise");
    set_input(0.1, 0.0, 0.0, 1'b1);
    power_up();
    power_down(pick(1, 16));
    set_input(-0.25, 0.0, 0.0, 1'b0);
    power_up();

    $display("case: clock stopped high through the power-down");
    stopped_clock(1'b1);
    $display("case: clock stopped low through the power-down");
    set_input(0.3, 0.0, 0.0, 1'b0);
    stopped_clock(1'b0);

    $display("case: en low for less than one period, across a falling edge");
    set_input(0.0, 0.15, 1300.0, 1'b0);
    short_low(1'b1);
    $display("case: en low for less than one period, between edges");
    short_low(1'b0);
    short_low(1'b0);

    $display("case: rst_n asserted mid-conversion");
    reset_pulse(pick(0, 3));
    reset_pulse(0);
    $display("case: rst_n asserted before the first ready word");
    rst_n <= #(phase()) 1'b0;
    rst_n <= #(PERIOD + phase()) 1'b1;
    run(pick(260, 500));
    brief_episode = 1'b1;
    reset_pulse(1);
    $display("case: rst_n held low across the enable");
    power_down(2);
    rst_n <= #(phase()) 1'b0;
    run(3);
    en <= #(phase()) 1'b1;
    rst_n <= #(PERIOD * 5 + phase()) 1'b1;
    run(CYCLES + 150);

    $display("case: enables at random phases and levels");
    repeat (4) begin
      power_down(pick(1, 40));
      set_input(0.7 * uniform() - 0.35, 0.0, 0.0, 1'b0);
      power_up();
    end
    power_down(4);

    // Summary
    close_episode();
    $display("episodes = %0d", episodes);
    $display("words_checked = %0d", words_checked);
    $display("checks = %0d", checks);
    for (int kind = 0; kind < KINDS; kind++)
      if (kind_count[kind] > 0) $display("  %s: %0d", kind_name[kind], kind_count[kind]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
