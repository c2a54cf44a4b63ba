// Frame-by-frame run of ctrl and the analog model over a list of pressures.
`timescale 1ns / 1ps

module seacdc_harness;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       phi1, phi1d, phi2, az, sample;
  logic [7:0] trial, code;
  logic       done;

  ctrl logic_core (
      .clk, .rst_n, .cmp, .phi1, .phi1d, .phi2, .az, .sample, .trial, .code, .done
  );

  seacdc_model analog (
      .phi1, .phi1d, .phi2, .az, .sample, .trial, .cmp
  );

  // PRESSURE LIST
  real pressures [$];
  int  codes_seen = 0;

  initial begin
    string path;
    int    file, count;
    real   value;

    if (!$value$plusargs("pressures=%s", path)) begin
      $display("harness: no +pressures=FILE given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("harness: cannot read %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count == 1)
        pressures.push_back(value);
      else if (!$feof(file)) begin
        $display("harness: %s holds a line that is not a number", path);
        $fatal(1);
      end
    end
    $fclose(file);
    if (pressures.size() == 0) begin
      $display("harness: %s holds no pressure", path);
      $fatal(1);
    end
  end

  // CLOCK AND RESET
  // As in the transistor bench: the clock rises at 10 us and every 4 us after, and
  // RST_N is released at 21 us, so frame k starts at r1 = 22 + 64 k us.
  initial begin
    #10_000;
    forever begin
      clk = 1'b1;
      #2_000 clk = 1'b0;
      #2_000;
    end
  end

  initial #21_000 rst_n = 1'b1;

  // Each pressure is joined 0.5 us after r1 of its frame, during reset.
  initial begin
    #1;
    analog.pressure_kpa = pressures[0];
    for (int index = 1; index < pressures.size(); index++) begin
      #(22_000.0 + 64_000.0 * index + 500.0 - $realtime);
      analog.pressure_kpa = pressures[index];
    end
  end

  // The code of frame k is on CODE while DONE is high in frame k + 1.
  always @(posedge done) begin
    #500;
    $display("code %0.4f %0d", pressures[codes_seen], code);
    $display("value %0.4f %0.4f", pressures[codes_seen], analog.sampled_code());
    codes_seen++;
    if (codes_seen == pressures.size())
      $finish;
  end

  initial begin
    #1;
    #(22_000.0 + 64_000.0 * (pressures.size() + 2) - $realtime);
    $display("harness: %0d codes after %0d frames", codes_seen, pressures.size() + 2);
    $fatal(1);
  end

endmodule
