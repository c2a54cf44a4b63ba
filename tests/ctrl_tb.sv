// Self-checking testbench of the seacdc phase sequencer and SAR.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam time HALF = 2000;       // half clock period, 250 kHz
  localparam time SETTLE = 1000;     // level checks sit between edges
  localparam time EDGE_WINDOW = 100; // an output may move this long after a clock edge
  localparam time DECIDE = 200;      // comparator decision time of the stand-in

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

  // CLOCK
  // Rising edges at 2, 6, 10 us, as in the whole-circuit bench.
  initial begin
    #HALF;
    forever begin
      clk = 1'b1;
      #HALF clk = 1'b0;
      #HALF;
    end
  end

  // ANALOG STAND-IN
  // The DAC holds the input when SAMPLE falls, and the comparator is high
  // while the held input is at or above the trial.
  logic [7:0] level = 8'd100;
  logic [7:0] held = 8'd0;
  always @(negedge sample) held = level;
  assign #DECIDE cmp = held >= trial;

  // BOOKKEEPING
  localparam logic [21:0] RESET_STATE = {1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 8'h80, 8'h00, 1'b0};
  int failures = 0;
  int unknown_outputs = 0;
  logic [21:0] unknown_seen = '0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL %0t: %s", $time, message);
  endtask

  function automatic logic [21:0] outputs();
    return {phi1, phi1d, phi2, az, sample, trial, code, done};
  endfunction

  function automatic string show(input logic [21:0] value);
    return $sformatf("phi1 %b phi1d %b phi2 %b az %b sample %b trial %h code %h done %b",
                     value[21], value[20], value[19], value[18], value[17], value[16:9],
                     value[8:1], value[0]);
  endfunction

  task automatic note_unknowns();
    logic [21:0] now;
    now = outputs();
    for (int i = 0; i < 22; i++)
      if (now[i] !== 1'b0 && now[i] !== 1'b1) unknown_seen[i] = 1'b1;
  endtask

  // FRAME POSITION
  // cycle and half follow the table's numbering, with the reset state as
  // cycle 0 of frame 0.
  int  frame = 0;
  int  cycle = 0;
  int  half = 0;
  int  rises_since_release = 0;
  time last_event = 0;

  always @(negedge rst_n) begin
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
      if (cycle == 0) frame++;
      last_event = $time;
    end

  always @(negedge clk)
    if (rst_n === 1'b1) begin
      half = 1;
      last_event = $time;
    end

  // EXPECTED LEVELS
  function automatic logic [21:0] expected(input int f, input int h, input logic [7:0] sampled,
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
    if (bits >= 1 && bits <= 7) e_trial = (sampled & (8'hff << (8 - bits))) | (8'h80 >> bits);
    else e_trial = 8'h80;
    return {e_phi1, e_phi1d, e_phi2, e_az, e_sample, e_trial, result, e_done};
  endfunction

  logic [7:0] code_expected = 8'h00;

  always @(negedge rst_n) code_expected = 8'h00;

  always @(clk) begin
    #SETTLE;
    if (rst_n === 1'b1) begin : level_check
      int h;
      logic [21:0] want, got;
      h = 2 * cycle + half;
      if (frame >= 1 && h == 16) code_expected = held;
      want = expected(frame, h, held, code_expected);
      got = outputs();
      note_unknowns();
      // Frame 0 converts whatever the DAC held through reset, so its
      // trials are not predicted.
      if (frame == 0 && h >= 2) begin
        want[16:9] = got[16:9];
      end
      if (got !== want)
        fail($sformatf("frame %0d %s%0d: %s, expected %s", frame, half ? "f" : "r", cycle,
                       show(got), show(want)));
    end
  end

  // EDGE TIMING AND ORDER
  // Every output moves only just after a clock edge or reset, and every phase
  // moves exactly twice a frame, so a glitch shows as extra edges.
  int  toggles[6];
  time fell[6];
  localparam int PHI1 = 0, PHI1D = 1, PHI2 = 2, AZ = 3, SAMPLE = 4, DONE = 5;
  string names[6] = '{"phi1", "phi1d", "phi2", "az", "sample", "done"};

  task automatic phase_moved(input int which, input logic value);
    if ($time - last_event > EDGE_WINDOW)
      fail($sformatf("%s moved %0t after the last clock edge", names[which], $time - last_event));
    if (rst_n === 1'b1) toggles[which]++;
    if (value === 1'b0) fell[which] = $time;
    if (phi2 === 1'b1 && (phi1 === 1'b1 || phi1d === 1'b1))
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

  // Each frame, r0 to f15, is checked at its last falling edge.
  int frames_checked = 0;
  always @(negedge clk) begin
    #(EDGE_WINDOW);
    if (rst_n === 1'b1 && cycle == 15) begin
      if (frame >= 1) begin
        frames_checked++;
        for (int i = 0; i < 6; i++)
          if (toggles[i] != 2)
            fail($sformatf("%s moved %0d times in frame %0d", names[i], toggles[i], frame));
        if (!(fell[PHI1] < fell[AZ] && fell[AZ] < fell[PHI1D]))
          fail($sformatf("frame %0d: phi1, az, phi1d fell at %0t, %0t, %0t", frame,
                         fell[PHI1], fell[AZ], fell[PHI1D]));
      end
      for (int i = 0; i < 6; i++) toggles[i] = 0;
    end
  end

  always @(negedge phi2)
    if (rst_n === 1'b1 && frame >= 1 && !(fell[SAMPLE] < $time && sample === 1'b0))
      fail("phi2 fell before the sample was taken");

  // DONE AND CODE
  int done_pulses = 0;
  logic [7:0] done_code;
  always @(posedge done) begin
    done_pulses++;
    if (done_pulses == 1 && rises_since_release != 24)
      fail($sformatf("first done %0d rising edges after release, expected 24", rises_since_release));
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_for(input int target_cycle);
    do begin
      @(posedge clk);
      #1;
    end while (cycle != target_cycle);
  endtask

  task automatic reset_check(input string when);
    logic [21:0] got;
    got = outputs();
    note_unknowns();
    if (got !== RESET_STATE)
      fail($sformatf("%s: %s, expected %s", when, show(got), show(RESET_STATE)));
  endtask

  task automatic convert(input logic [7:0] value);
    wait_for(12);
    level = value;
    @(posedge done);
    #SETTLE;
    if (code !== value) fail($sformatf("input %0d converted to %0d", value, code));
  endtask

  // SEQUENCE
  logic [7:0] inputs[] = '{8'd0, 8'd15, 8'd128, 8'd241, 8'd255, 8'd1, 8'd127, 8'd129, 8'd254,
                           8'd85, 8'd170, 8'd64};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 1'b0;
    #100 reset_check("at start");
    #(21000 - 101) rst_n = 1'b1;

    // Constant input over four frames
    level = 8'd100;
    repeat (64) @(posedge clk);
    #SETTLE;
    if (done_pulses != 3) fail($sformatf("%0d done pulses in four frames, expected 3", done_pulses));
    if (code !== 8'd100) fail($sformatf("constant input 100 converted to %0d", code));

    foreach (inputs[i]) convert(inputs[i]);

    // Reset in mid-frame, released while the clock is high
    wait_for(5);
    #300 rst_n = 1'b0;
    #(EDGE_WINDOW) reset_check("in mid-frame reset");
    wait_cycles(3);
    #(EDGE_WINDOW) reset_check("held in reset");
    @(posedge clk);
    #500 rst_n = 1'b1;
    done_pulses = 0;
    repeat (32) @(posedge clk);
    #SETTLE;
    if (done_pulses != 1) fail($sformatf("%0d done pulses after the second release, expected 1", done_pulses));
    convert(8'd200);
    convert(8'd37);

    unknown_outputs = $countones(unknown_seen);
    $display("frames checked for edge count and order = %0d", frames_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures > 0 || unknown_outputs > 0) $fatal(1, "ctrl testbench failed");
    $finish;
  end

endmodule
