`timescale 1ns/1ps
// Keeper code search against the replica far segment.
module mbak_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       replica_fail,
  output logic [2:0] code,
  output logic       cal_done,
  output logic       replica_en,
  output logic       edge_toggle   // flips at each rising edge until cal_done, for the testbench's edge count
);

  localparam logic [2:0] CODE_MAX = 3'd7;

  logic [1:0] reset_sync;
  logic       released;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign released = reset_sync[1];

  // SEARCH
  // The first edge after release only enables the replica, so every code is
  // judged on a full evaluate with its own keeper setting.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 3'd0;
      cal_done   <= 1'b0;
      replica_en <= 1'b0;
    end else if (released && !cal_done) begin
      if (!replica_en) begin
        replica_en <= 1'b1;
      end else if (!replica_fail || code == CODE_MAX) begin
        cal_done   <= 1'b1;
        replica_en <= 1'b0;
      end else begin
        code <= code + 3'd1;
      end
    end
  end

  // EDGE COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         edge_toggle <= 1'b0;
    else if (!cal_done) edge_toggle <= ~edge_toggle;
  end

endmodule
