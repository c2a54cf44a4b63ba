// Self-checking testbench of the phase sequencer and SAR around the real-number model.
`timescale 1ns / 1ps

module logic_tb;

  localparam time HALF = 2000;         // half clock period, 250 kHz
  localparam time SETTLE = 1000;       // level checks sit between edges
  localparam time EDGE_WINDOW = 100;   // an output may move this long after a clock or reset edge
  localparam time TIME_LIMIT = 40_000_000;
  localparam real MARGIN_LSB = 0.05;   // least distance of a chosen pressure from a rounding edge

  logic       clk = 1'b0;
  logic       rst_n;
  wire        cmp;
  wire        phi1, phi1d, phi2, az, sample, done;
  wire  [7:0] trial, code;

  ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp),
      .phi1(phi1), .phi1d(phi1d), .phi2(phi2), .az(az), .sample(sample),
      .trial(trial), .code(code), .done(done)
  );

  seacdc_model model (
      .phi1(phi1), .phi1d(phi1d), .phi2(phi2), .az(az), .sample(sample),
      .trial(trial), .cmp(cmp)
  );

  // CLOCK
  // Rising edges at 2, 6, 10 us, as in the whole-circuit benches.
  initial begin
    #HALF;
    forever begin
      clk = 1'b1;
      #HALF clk = 1'b0;
      #HALF;
    end
  end

  // BOOKKEEPING
  localparam logic [21:0] RESET_STATE = {1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 8'h80, 8'h00, 1'b0};
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL %0t: %s", $time, message);
  endtask

  function automatic logic [21:0] outputs();
    return {phi1, phi1d, phi2, az, sample, trial, code, done};
  endfunction

  function automatic string show(input logic [21:0] value);
    return $sformatf("phi1 %b phi1d %b phi2 %b az %b sample %b trial %h code %h done %b",
                     value[21], value[20], value[19], value[18], value[17], value[16:9],
                     value[8:1], value[0]);
  endfunction

  // PRESSURE AND CODE OF EACH FRAME
  real schedule[$];
  real transfer_pressure;
  logic transfer_valid = 1'b0;
  real sar_pressure;
  logic [7:0] sar_code;
  logic sar_known = 1'b0;
  int pressures_added = 0;

  // IDEAL TRANSFER
  function automatic real ideal_lsb(input real pressure);
    return 256.0 * (5.19 + 0.055 * pressure - 10.58) / 1.87;
  endfunction

  function automatic logic [7:0] ideal_code(input real pressure);
    real x;
    x = ideal_lsb(pressure);
    if (x < 0.5) return 8'd0;
    if (x >= 255.5) return 8'd255;
    return 8'($rtoi(x + 0.5));
  endfunction

  function automatic real pressure_of_code(input int value);
    return (10.58 - 5.19 + value * 1.87 / 256.0) / 0.055;
  endfunction

  // FRAME POSITION
  // cycle and half follow the phase table, with the reset state as cycle 0 of
  // frame 0.
  int  frame = 0;
  int  cycle = 0;
  int  half = 0;
  int  rises_since_release = 0;
  time last_event = 0;

  always @(rst_n) begin
    frame = 0;
    cycle = 0;
    half = 0;
    rises_since_release = 0;
    last_event = $time;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      rises_since_release++;
      cycle = (cycle + 1) % 16;
      half = 0;
      if (cycle == 0) begin
        frame++;
        sar_known = transfer_valid;
        sar_pressure = transfer_pressure;
        sar_code = ideal_code(transfer_pressure);
        transfer_valid = 1'b0;
      end
      last_event = $time;
    end

  always @(negedge clk)
    if (rst_n === 1'b1) begin
      half = 1;
      last_event = $time;
    end

  // PRESSURE SCHEDULE
  // A pressure is applied at f1, while the converter is in reset, and holds
  // through that frame's transfer. The SAR of the next frame converts it.
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if (cycle == 1 && schedule.size() > 0) model.pressure_kpa = schedule.pop_front();
      if (cycle == 8) begin
        transfer_pressure = model.pressure_kpa;
        transfer_valid = 1'b1;
      end
    end

  always @(negedge rst_n) begin
    transfer_valid = 1'b0;
    sar_known = 1'b0;
  end

  task automatic add_pressure(input real pressure, input logic in_range);
    real x, edge_distance;
    x = ideal_lsb(pressure);
    edge_distance = x - $floor(x) - 0.5;
    if (edge_distance < 0.0) edge_distance = -edge_distance;
    if (in_range && (pressure < 98.0 - 1e-9 || pressure > 132.0 + 1e-9))
      fail($sformatf("%.3f kPa is outside the full scale", pressure));
    if (!in_range && pressure >= 98.0 - 1e-9 && pressure <= 132.0 + 1e-9)
      fail($sformatf("%.3f kPa is inside the full scale", pressure));
    if (edge_distance < MARGIN_LSB)
      fail($sformatf("%.3f kPa lies %.3f LSB from a rounding edge", pressure, edge_distance));
    schedule.push_back(pressure);
    pressures_added++;
  endtask

  // EXPECTED LEVELS
  function automatic logic [21:0] expected(input int f, input int h, input logic [7:0] sar,
                                           input logic [7:0] result);
    logic e_phi1, e_phi1d, e_phi2, e_az, e_sample, e_done;
    logic [7:0] e_trial;
    int bits;
    if (f == 0 && h < 2) return RESET_STATE;
    e_phi1   = h >= 2 && h <= 5;
    e_phi1d  = h >= 2 && h <= 15;
    e_az     = h >= 2 && h <= 14;
    e_sample = h >= 16;
    e_phi2   = h >= 17 || h == 0;
    e_done   = f >= 1 && (h == 16 || h == 17);
    bits = h / 2;
    if (bits >= 1 && bits <= 7) e_trial = (sar & (8'hff << (8 - bits))) | (8'h80 >> bits);
    else e_trial = 8'h80;
    return {e_phi1, e_phi1d, e_phi2, e_az, e_sample, e_trial, result, e_done};
  endfunction

  logic [7:0] code_expected = 8'h00;
  int codes_checked = 0;
  int levels_checked = 0;

  always @(negedge rst_n) code_expected = 8'h00;

  always @(clk) begin
    #SETTLE;
    begin : level_check
      int h;
      logic [21:0] want, got;
      got = outputs();
      levels_checked++;
      if (rst_n !== 1'b1) begin
        if (got !== RESET_STATE)
          fail($sformatf("in reset: %s, expected %s", show(got), show(RESET_STATE)));
      end else begin
        h = 2 * cycle + half;
        if (frame >= 1 && h == 16) begin
          codes_checked++;
          if (code !== sar_code)
            fail($sformatf("frame %0d: %.3f kPa converted to %0d, expected %0d", frame,
                           sar_pressure, code, sar_code));
          code_expected = code;
        end
        want = expected(frame, h, sar_code, code_expected);
        // Frame 0 converts whatever the DAC held through reset, so its trials
        // must be known but are not predicted.
        if (!sar_known && h >= 2) begin
          if ($isunknown(got[16:9]))
            fail($sformatf("frame %0d %s%0d: trial %b is unknown", frame, half ? "f" : "r",
                           cycle, got[16:9]));
          want[16:9] = got[16:9];
        end
        if (got !== want)
          fail($sformatf("frame %0d %s%0d: %s, expected %s", frame, half ? "f" : "r", cycle,
                         show(got), show(want)));
      end
    end
  end

  // EDGE TIMING AND ORDER
  // Every output moves only just after a clock or reset edge, and each phase
  // moves a fixed number of times a frame, so a glitch shows as extra edges.
  localparam int PHI1 = 0, PHI1D = 1, PHI2 = 2, AZ = 3, SAMPLE = 4, DONE = 5;
  string names[6] = '{"phi1", "phi1d", "phi2", "az", "sample", "done"};
  int    toggles[6];
  int    first_toggles[6] = '{1, 1, 1, 1, 2, 0};  // frame 0 starts from the reset state
  time   fell[6];

  task automatic phase_moved(input int which, input logic value);
    if ($time - last_event > EDGE_WINDOW)
      fail($sformatf("%s moved %0t after the last clock or reset edge", names[which],
                     $time - last_event));
    if (rst_n === 1'b1) toggles[which]++;
    if (value === 1'b0) fell[which] = $time;
    if (rst_n === 1'b1 && phi2 === 1'b1 && (phi1 === 1'b1 || phi1d === 1'b1))
      fail($sformatf("phi2 overlaps phi1 or phi1d after %s moved", names[which]));
  endtask

  always @(phi1)   phase_moved(PHI1, phi1);
  always @(phi1d)  phase_moved(PHI1D, phi1d);
  always @(phi2)   phase_moved(PHI2, phi2);
  always @(az)     phase_moved(AZ, az);
  always @(sample) phase_moved(SAMPLE, sample);
  always @(done)   phase_moved(DONE, done);

  always @(trial or code)
    if ($time - last_event > EDGE_WINDOW) fail("trial or code moved away from a clock edge");

  always @(negedge az)
    if (rst_n === 1'b1 && phi1d !== 1'b1) fail("az fell while phi1d was low");

  always @(posedge rst_n)
    foreach (toggles[i]) toggles[i] = 0;

  // Each frame, r0 to f15, is checked just after its last falling edge.
  int frames_checked = 0;
  always @(negedge clk) begin
    #(EDGE_WINDOW);
    if (rst_n === 1'b1 && cycle == 15) begin
      frames_checked++;
      for (int i = 0; i < 6; i++) begin
        int want;
        want = frame == 0 ? first_toggles[i] : 2;
        if (toggles[i] != want)
          fail($sformatf("%s moved %0d times in frame %0d, expected %0d", names[i], toggles[i],
                         frame, want));
      end
      if (!(fell[PHI1] < fell[AZ] && fell[AZ] < fell[PHI1D]))
        fail($sformatf("frame %0d: phi1, az, phi1d fell at %0t, %0t, %0t", frame, fell[PHI1],
                       fell[AZ], fell[PHI1D]));
      foreach (toggles[i]) toggles[i] = 0;
    end
  end

  always @(negedge phi2)
    if (rst_n === 1'b1 && frame >= 1 && !(fell[SAMPLE] < $time && sample === 1'b0))
      fail("phi2 fell before the sample was taken");

  // DONE
  int done_pulses = 0;
  always @(posedge done)
    if (rst_n === 1'b1) begin
      done_pulses++;
      if (done_pulses == 1 && rises_since_release != 24)
        fail($sformatf("first done %0d rising edges after release, expected 24",
                       rises_since_release));
    end

  always @(negedge rst_n) done_pulses = 0;

  // SEQUENCE
  task automatic reset_check(input string when);
    logic [21:0] got;
    got = outputs();
    if (got !== RESET_STATE)
      fail($sformatf("%s: %s, expected %s", when, show(got), show(RESET_STATE)));
  endtask

  // Runs until the schedule is applied and the last pressure has been read at r8.
  task automatic run_schedule();
    while (schedule.size() > 0) @(posedge clk);
    repeat (24) @(posedge clk);
    #SETTLE;
  endtask

  task automatic wait_for(input int target_cycle);
    do begin
      @(posedge clk);
      #1;
    end while (cycle != target_cycle);
  endtask

  task automatic reset_in_frame(input int at_cycle, input time offset, input int held_cycles,
                                input time release_offset, input string when);
    wait_for(at_cycle);
    #(offset - 1) rst_n = 1'b0;
    #(EDGE_WINDOW) reset_check(when);
    repeat (held_cycles) @(posedge clk);
    #(release_offset) reset_check({when, ", before release"});
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // In range, a steady 100 kPa over the first frames, the 11-point transfer
    // and the ends of the full scale
    repeat (3) add_pressure(100.0, 1'b1);
    for (int p = 103; p <= 130; p += 3) add_pressure(p, 1'b1);
    add_pressure(98.5, 1'b1);
    add_pressure(131.5, 1'b1);
    add_pressure(98.0, 1'b1);
    add_pressure(132.0, 1'b1);

    // Every code at the middle of its step
    for (int value = 0; value < 256; value++) add_pressure(pressure_of_code(value), 1'b1);

    // Over range, each followed by a frame in range
    add_pressure(97.9, 1'b0);
    add_pressure(115.0, 1'b1);
    add_pressure(132.1, 1'b0);
    add_pressure(100.0, 1'b1);
    add_pressure(90.0, 1'b0);
    add_pressure(130.0, 1'b1);
    add_pressure(140.0, 1'b0);
    add_pressure(98.5, 1'b1);

    // Power-up reset, released at 21 us as in the whole-circuit benches
    model.pressure_kpa = schedule[0];
    #1 rst_n = 1'b0;
    #(EDGE_WINDOW) reset_check("at power-up");
    #(21000 - EDGE_WINDOW - 1) rst_n = 1'b1;
    run_schedule();

    // Reset during the SAR, released while the clock is high
    reset_in_frame(5, 300, 3, 500, "reset at r5");
    add_pressure(121.0, 1'b1);
    add_pressure(106.0, 1'b1);
    add_pressure(132.1, 1'b0);
    add_pressure(109.0, 1'b1);
    run_schedule();

    // Reset while DONE is high
    reset_in_frame(8, 300, 2, 1500, "reset at r8");
    add_pressure(127.0, 1'b1);
    add_pressure(103.0, 1'b1);
    run_schedule();

    // Reset during the transfer, released while the clock is low
    reset_in_frame(12, HALF + 700, 3, HALF + 300, "reset at f12");
    add_pressure(112.0, 1'b1);
    add_pressure(97.9, 1'b0);
    add_pressure(124.0, 1'b1);
    run_schedule();

    if (codes_checked != pressures_added)
      fail($sformatf("%0d codes checked for %0d pressures", codes_checked, pressures_added));
    $display("frames_checked = %0d", frames_checked);
    $display("codes_checked = %0d", codes_checked);
    $display("level_checks = %0d", levels_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // A sequence that has not ended by then is a failed run, not a count.
  initial begin
    #TIME_LIMIT;
    $fatal(1, "logic_tb: no result after %0t", $time);
  end

endmodule
