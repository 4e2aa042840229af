`timescale 1ns/1ps
// Reset test: no output of the calibration logic or the model is unknown after reset.
module mbak_reset_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam int  RESET_CLOCKS = 4;
  localparam int  SYNCHRONISER_CLOCKS = 2;
  localparam int  WATCHED_CLOCKS = 16;  // past the longest search of 11 clocks
  localparam int  OUTPUTS = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] ra_data;
  logic [15:0] rb_data;
  logic        cal_done;
  logic [2:0]  keeper_code;
  real         energy_pj;
  real         standby_ua;

  mbak dut (
    .clk,
    .rst_n,
    .ra_addr(4'd0),
    .ra_en(1'b0),
    .rb_addr(4'd0),
    .rb_en(1'b0),
    .w_addr(4'd0),
    .w_en(1'b0),
    .w_data(16'd0),
    .ra_data,
    .rb_data,
    .cal_done,
    .keeper_code,
    .energy_pj,
    .standby_ua
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CHECKS
  bit found [OUTPUTS];
  int unknown_outputs = 0;

  task automatic check(input int index, input string name, input logic [2:0] value);
    if ($isunknown(value) && !found[index]) begin
      found[index] = 1'b1;
      unknown_outputs++;
      $display("FAIL at %0.3f ns: %s is unknown after reset", $realtime, name);
    end
  endtask

  task automatic check_outputs();
    check(0, "mbak_cal code", dut.calibration.code);
    check(1, "mbak_cal cal_done", dut.calibration.cal_done);
    check(2, "mbak_cal replica_en", dut.calibration.replica_en);
    check(3, "mbak_cal edge_toggle", dut.calibration.edge_toggle);
    check(4, "mbak cal_done", cal_done);
    check(5, "mbak keeper_code", keeper_code);
  endtask

  // WATCHDOG
  initial begin
    #((RESET_CLOCKS + WATCHED_CLOCKS + 10) * PERIOD_NS);
    $fatal(1, "mbak_reset_tb did not reach its end");
  end

  // SEQUENCE
  // Reset is released in the low phase. The outputs are checked just after every rising edge
  // from the synchroniser's second clock until well past cal_done.
  initial begin
    repeat (RESET_CLOCKS) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    repeat (SYNCHRONISER_CLOCKS - 1) @(posedge clk);
    repeat (WATCHED_CLOCKS) begin
      @(posedge clk);
      #1;
      check_outputs();
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
