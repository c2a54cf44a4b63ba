// Phase sequencer and SAR of the seacdc converter.
module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       phi1,
    output logic       phi1d,
    output logic       phi2,
    output logic       az,
    output logic       sample,
    output logic [7:0] trial,
    output logic [7:0] code,
    output logic       done
);

  logic [3:0] cycle;   // cycle of the frame, 0 at reset
  logic       primed;  // one frame completed since reset
  logic       az_cut;  // high from f7 to f8

  // FRAME COUNTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 4'd0;
    else        cycle <= cycle + 4'd1;

  // RISING-EDGE PHASES
  // Each phase is decoded from the cycle that is ending, so it is a flop output.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phi1   <= 1'b1;
      phi1d  <= 1'b1;
      sample <= 1'b1;
    end else begin
      phi1   <= cycle <= 4'd1;
      phi1d  <= cycle <= 4'd6;
      sample <= cycle >= 4'd7 && cycle != 4'd15;
    end

  // FALLING-EDGE PHASES
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      phi2   <= 1'b0;
      az_cut <= 1'b0;
    end else begin
      phi2   <= cycle[3];
      az_cut <= cycle == 4'd7;
    end

  // AZ rises with PHI1D at r1 and is cut at f7. The two flops never switch on
  // the same edge, and each switches only while the other holds AZ steady, so
  // the gate cannot glitch.
  assign az = phi1d & ~az_cut;

  // SAR AND RESULT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trial  <= 8'h80;
      code   <= 8'h00;
      done   <= 1'b0;
      primed <= 1'b0;
    end else begin
      done <= 1'b0;
      if (cycle == 4'd7) begin
        trial  <= 8'h80;
        primed <= 1'b1;
        if (primed) begin
          code <= {trial[7:1], cmp};
          done <= 1'b1;
        end
      end else if (cycle < 4'd7) begin
        trial[3'd7 - cycle[2:0]] <= cmp;
        trial[3'd6 - cycle[2:0]] <= 1'b1;
      end
    end

endmodule
