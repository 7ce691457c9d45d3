// Athlix model testbench

`timescale 1ns / 1fs

module athlix_model_tb #(
  parameter real GM1 = 1.36e-6,
  parameter real K2 = 0.0,
  parameter real K3 = 0.0,
  parameter real OFFSET = 0.0,
  parameter real C1 = 12.0e-12,
  parameter real GOUT1 = 1.37e-9,
  parameter real ID1 = 1.2e-6,
  parameter real GM2 = 10.0e-6,
  parameter real C2 = 10.0e-12,
  parameter real GOUT2 = 26.0e-9,
  parameter real ID2 = 1.5e-6,
  parameter real CMP_OFFSET = 0.0,
  parameter real NOISE_DENSITY = 0.0,
  parameter real FLICKER_CORNER = 0.0,
  parameter real ICLIP1 = 1.7e-6,
  parameter real V1_LIMIT = 2.0,
  parameter real V2_LIMIT = 2.5,
  parameter int  SEED = 1
);

  localparam real PERIOD = 976.5625;
  localparam real CLOCK_DELAY = 500.0;
  localparam real ENABLE = 1000.0;
  localparam real COMMON_MODE = 2.1;
  localparam real PI = 3.141592653589793;

  real inp, inn, vin;
  real iref = 5.0e-6, vdd = 3.3, vddl = 1.2, vss = 0.0;
  logic clk = 1'b0, en = 1'b0;
  wire dout, clk_l, en_l;

  real dc, amplitude, frequency, start;
  integer cycles, file;
  string out, schedule;

  // Piecewise-linear input from a schedule file of 'time_ns volts' lines, in place of dc
  localparam int POINTS = 64;
  real schedule_time [POINTS];
  real schedule_value [POINTS];
  integer points = 0;

  athlix_dsm_model #(
    .GM1(GM1), .K2(K2), .K3(K3), .OFFSET(OFFSET), .C1(C1), .GOUT1(GOUT1), .ID1(ID1),
    .GM2(GM2), .C2(C2), .GOUT2(GOUT2), .ID2(ID2), .CMP_OFFSET(CMP_OFFSET),
    .NOISE_DENSITY(NOISE_DENSITY), .FLICKER_CORNER(FLICKER_CORNER), .ICLIP1(ICLIP1),
    .V1_LIMIT(V1_LIMIT), .V2_LIMIT(V2_LIMIT), .SEED(SEED)
  ) dut (.*);

  // Read the run's settings
  initial begin
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("start=%f", start)) $fatal(1, "no +start (ns)");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
    if ($value$plusargs("schedule=%s", schedule)) read_schedule(schedule);
  end

  task automatic read_schedule(input string path);
    integer handle, count;
    real time_ns, value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot read %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%f %f\n", time_ns, value);
      if (count == 2) begin
        if (points == POINTS) $fatal(1, "%s has more than %0d points", path, POINTS);
        if (points > 0 && time_ns <= schedule_time[points - 1])
          $fatal(1, "%s: times must rise", path);
        schedule_time[points] = time_ns;
        schedule_value[points] = value;
        points++;
      end else if (count != -1) $fatal(1, "%s: cannot read a line", path);
    end
    $fclose(handle);
    if (points == 0) $fatal(1, "%s has no points", path);
  endtask

  function automatic real scheduled(input real now);
    if (now <= schedule_time[0]) return schedule_value[0];
    for (int index = 1; index < points; index++)
      if (now < schedule_time[index])
        return schedule_value[index - 1] + (schedule_value[index] - schedule_value[index - 1])
               * (now - schedule_time[index - 1]) / (schedule_time[index] - schedule_time[index - 1]);
    return schedule_value[points - 1];
  endfunction

  // Clock and enable as the transistor benches drive them
  initial begin
    #(CLOCK_DELAY);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  initial #(ENABLE) en = 1'b1;

  // Input at 64 points a period
  always begin
    vin = (points > 0 ? scheduled($realtime) : dc)
          + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
    inp = COMMON_MODE + vin / 2.0;
    inn = COMMON_MODE - vin / 2.0;
    #(PERIOD / 64.0);
  end

  // Write each cycle of the window: its rising edge, V1 and V2 there, and the bit taken half a
  // period later; a last comment line gives V1 and V2 at the window's end
  real rise, v1, v2;

  initial begin
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);
    #(start + 0.001);
    repeat (cycles) begin
      rise = $realtime - 0.001;
      v1 = dut.v1;
      v2 = dut.v2;
      #(PERIOD / 2.0);
      $fwrite(file, "%.6f %0d %.9e %.9e\n", rise, dout, v1, v2);
      #(PERIOD / 2.0);
    end
    $fwrite(file, "# end %.6f %.9e %.9e\n", $realtime - 0.001, dut.v1, dut.v2);
    $fclose(file);
    $finish;
  end

endmodule
