`timescale 1ns / 1ps

// ESTRAB offset calibration search

module estrab_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       cal,
    output logic       follow,
    output logic       strobe,
    output logic [5:0] trim,
    output logic       done
);

  localparam logic [5:0] MidCode = 6'd32;
  localparam logic [2:0] LastWindow = 3'd6;

  logic [6:0] cycle;
  logic [6:0] next_cycle;
  logic [2:0] window;
  logic [3:0] phase;
  logic [5:0] decided;
  logic [5:0] trial;

  // Split the next cycle into window and phase
  assign next_cycle = cycle + 7'd1;
  assign window = next_cycle[6:4];
  assign phase = next_cycle[3:0];

  // Select the bit under decision and the next bit on trial
  assign decided = 6'b100000 >> (window - 3'd1);
  assign trial = decided >> 1;

  // STROBE rises with the edge that opens the next window and stays high for one
  // period. CMP is sampled at the following edge, 1 us after STROBE rose, while the
  // latch decides within a few ns of its buffered STROBE. STROBE falls on that same
  // edge, which is safe because the latch's set-reset stage holds CMP through reset.
  // EN is sampled here directly, without a synchroniser, because it changes on the
  // falling clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= '0;
      cal    <= 1'b0;
      follow <= 1'b0;
      strobe <= 1'b0;
      trim   <= MidCode;
      done   <= 1'b0;
    end else if (!en) begin
      cycle  <= '0;
      cal    <= 1'b0;
      follow <= 1'b0;
      strobe <= 1'b0;
      trim   <= MidCode;
      done   <= 1'b0;
    end else if (!cal && !done) begin
      cycle  <= '0;
      cal    <= 1'b1;
      follow <= 1'b1;
      trim   <= MidCode;
    end else if (cal) begin
      cycle <= next_cycle;

      // Open the next window, or strobe the last decision
      if (phase == 4'd0) begin
        strobe <= 1'b1;
        follow <= window != LastWindow;
      end

      // Register the decision and put the next bit on trial
      if (phase == 4'd1 && window != 3'd0) begin
        strobe <= 1'b0;
        trim   <= (trim & ~(cmp ? decided : 6'b0)) | trial;
        if (window == LastWindow) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end
      end

      // Open the loop
      if (phase == 4'd2) follow <= 1'b0;
    end
  end

endmodule
