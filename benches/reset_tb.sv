// Reset test of the phase sequencer and SAR from an unknown power-up state.
`timescale 1ns / 1ps

module reset_tb;

  localparam time HALF = 2000;         // half clock period, 250 kHz
  localparam time EDGE_WINDOW = 100;   // reset reaches every output within this
  localparam time SAMPLE_STEP = 250;   // outputs are also looked at this often
  localparam time END_TIME = 300_000;  // four frames after the later release
  localparam logic [21:0] RESET_STATE = {1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 8'h80, 8'h00, 1'b0};

  // Two copies start from unknown flops. The running copy is reset with its clock
  // toggling and released with the clock low. The stopped copy sees an unknown
  // clock that then stays low, and an unknown comparator, until after release, so
  // its reset acts through no clock edge and no input.
  localparam int RUNNING = 0, STOPPED = 1;
  string names[2] = '{"running", "stopped"};
  time asserted[2] = '{3000, 5000};
  time released[2] = '{21000, 13000};
  time clock_start[2] = '{0, 15000};

  logic       clk[2];
  logic       rst_n[2];
  wire        model_cmp[2];
  wire        cmp[2];
  wire        phi1[2], phi1d[2], phi2[2], az[2], sample[2], done[2];
  wire  [7:0] trial[2], code[2];

  for (genvar copy = 0; copy < 2; copy++) begin : copies
    ctrl dut (
        .clk(clk[copy]), .rst_n(rst_n[copy]), .cmp(cmp[copy]),
        .phi1(phi1[copy]), .phi1d(phi1d[copy]), .phi2(phi2[copy]), .az(az[copy]),
        .sample(sample[copy]), .trial(trial[copy]), .code(code[copy]), .done(done[copy])
    );

    seacdc_model model (
        .phi1(phi1[copy]), .phi1d(phi1d[copy]), .phi2(phi2[copy]), .az(az[copy]),
        .sample(sample[copy]), .trial(trial[copy]), .cmp(model_cmp[copy])
    );
  end

  assign cmp[RUNNING] = model_cmp[RUNNING];
  assign cmp[STOPPED] = rst_n[STOPPED] === 1'b1 ? model_cmp[STOPPED] : 1'bx;

  // STIMULUS
  initial begin
    clk[RUNNING] = 1'b0;
    rst_n[RUNNING] = 1'bx;
    forever begin
      #HALF clk[RUNNING] = 1'b1;
      #HALF clk[RUNNING] = 1'b0;
    end
  end

  initial begin
    clk[STOPPED] = 1'bx;
    rst_n[STOPPED] = 1'bx;
    #1000 clk[STOPPED] = 1'b0;
    #(clock_start[STOPPED] - 1000);
    forever begin
      #HALF clk[STOPPED] = 1'b1;
      #HALF clk[STOPPED] = 1'b0;
    end
  end

  for (genvar copy = 0; copy < 2; copy++) begin : resets
    initial begin
      #(asserted[copy]) rst_n[copy] = 1'b0;
      #(released[copy] - asserted[copy]) rst_n[copy] = 1'b1;
    end
  end

  // CHECKS
  // From EDGE_WINDOW after the assertion on, every output bit must be 0 or 1,
  // and equal to its reset value while reset is held. A bit found unknown
  // counts once.
  int failures = 0;
  int samples = 0;
  logic [21:0] unknown_seen[2] = '{22'b0, 22'b0};
  logic power_up_unknown[2] = '{1'b0, 1'b0};

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL %0t: %s", $time, message);
  endtask

  function automatic logic [21:0] outputs(input int copy);
    return {phi1[copy], phi1d[copy], phi2[copy], az[copy], sample[copy], trial[copy],
            code[copy], done[copy]};
  endfunction

  task automatic look(input int copy, input string when);
    logic [21:0] now;
    now = outputs(copy);
    samples++;
    if ($time < asserted[copy]) begin
      if ($isunknown(now)) power_up_unknown[copy] = 1'b1;
      return;
    end
    if ($time < asserted[copy] + EDGE_WINDOW) return;
    for (int i = 0; i < 22; i++)
      if (now[i] !== 1'b0 && now[i] !== 1'b1) begin
        if (!unknown_seen[copy][i])
          $display("UNKNOWN %0t: %s copy, output bit %0d is %b (%s)", $time, names[copy], i,
                   now[i], when);
        unknown_seen[copy][i] = 1'b1;
      end
    if (rst_n[copy] === 1'b0 && !$isunknown(now) && now !== RESET_STATE)
      fail($sformatf("%s copy in reset: outputs %b, expected %b", names[copy], now,
                     RESET_STATE));
  endtask

  for (genvar copy = 0; copy < 2; copy++) begin : watch
    always @(phi1[copy] or phi1d[copy] or phi2[copy] or az[copy] or sample[copy] or
             trial[copy] or code[copy] or done[copy])
      look(copy, "on a change");

    initial begin
      #(SAMPLE_STEP / 2);
      forever begin
        look(copy, "sampled");
        #SAMPLE_STEP;
      end
    end
  end

  // The stopped copy's outputs must not move between its assertion and the
  // first clock edge after release.
  always @(phi1[STOPPED] or phi1d[STOPPED] or phi2[STOPPED] or az[STOPPED] or sample[STOPPED] or
           trial[STOPPED] or code[STOPPED] or done[STOPPED])
    if ($time >= asserted[STOPPED] + EDGE_WINDOW && $time < clock_start[STOPPED] + HALF)
      fail("stopped copy: an output moved with no clock edge after reset had settled");

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #END_TIME;
    for (int copy = 0; copy < 2; copy++)
      if (!power_up_unknown[copy])
        fail($sformatf("%s copy: no output was unknown before reset, so the test started known",
                       names[copy]));
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen[RUNNING]) +
                                      $countones(unknown_seen[STOPPED]));
    $finish;
  end

endmodule
