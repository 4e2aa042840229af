`timescale 1ns/1ps
// Drives the model through calibration and the model bench's far-read stimulus.
module far_reads_tb;

  localparam real SLOW_HALF_NS = 500.0;
  localparam real FAST_HALF_NS = 5.0;
  localparam real LAUNCH_NS = 1.0;
  localparam int  CAL_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  ra_addr = '0, rb_addr = '0, w_addr = '0;
  logic        ra_en = 1'b0, rb_en = 1'b0, w_en = 1'b0;
  logic [15:0] w_data = '0;
  logic [15:0] ra_data, rb_data;
  logic        cal_done;
  logic [2:0]  keeper_code;
  real         energy_pj, standby_ua;

  mbak dut (.*);

  real edge_ns;
  real energy_before;
  real rise_ns = -1.0;
  int  pending_cycle = -1;    // cycle whose read of a one on port A bit 0 is still to be timed
  int  first_far_cycle = -1;
  logic timing_near = 1'b0;

  always @(ra_data[0]) if (ra_data[0] === 1'b1) rise_ns = $realtime;

  // CLOCK PHASES
  // Each step starts 1 ps after a rising edge, launches its inputs 1 ns after the edge and ends
  // 1 ps after the next one. The read of the cycle before is timed just before that edge.
  task automatic fast_cycle_to_edge();
    #(FAST_HALF_NS - LAUNCH_NS) clk = 1'b0;
    #(FAST_HALF_NS - 0.001);
    report_access();
    #0.001 clk = 1'b1;
    edge_ns = $realtime;
    #0.001;                   // the model's edge blocks run first
  endtask

  task automatic report_access();
    real access_ns;
    if (pending_cycle < 0) return;
    access_ns = rise_ns > edge_ns ? rise_ns - edge_ns : -1.0;
    if (timing_near) $display("t_near_ns = %0.4f", access_ns);
    else begin
      $display("model_access_ns_%0d = %0.4f", pending_cycle, access_ns);
      if (pending_cycle == first_far_cycle) $display("t_far_ns = %0.4f", access_ns);
    end
    pending_cycle = -1;
  endtask

  task automatic launch(input logic a_en, input logic [3:0] a, input logic b_en, input logic [3:0] b,
                        input logic wr, input logic [3:0] wa, input logic [15:0] wd);
    #(LAUNCH_NS - 0.001);
    ra_en = a_en; ra_addr = a; rb_en = b_en; rb_addr = b; w_en = wr; w_addr = wa; w_data = wd;
  endtask

  // STIMULUS STEPS
  task automatic write_word(input logic [3:0] register, input logic [15:0] word);
    launch(1'b0, '0, 1'b0, '0, 1'b1, register, word);
    fast_cycle_to_edge();
  endtask

  task automatic start_reads();
    launch(1'b0, '0, 1'b0, '0, 1'b0, '0, '0);
    fast_cycle_to_edge();
  endtask

  task automatic read_cycle(input int k, input logic a_en, input logic [3:0] a, input logic b_en,
                            input logic [3:0] b);
    launch(a_en, a, b_en, b, 1'b0, '0, '0);
    fast_cycle_to_edge();
    if (a_en && dut.words[a][0] === 1'b1) begin
      pending_cycle = k;
      if (first_far_cycle < 0 && a >= 4) first_far_cycle = k;
    end
  endtask

  // ENERGY OF ONE NEAR AND ONE FAR READ, ABOVE AN IDLE CYCLE
  task automatic measure_energy(input logic [15:0] word);
    real idle_pj, near_pj, far_pj;

    write_word(4'd1, word);
    write_word(4'd8, word);
    start_reads();
    energy_before = energy_pj;
    start_reads();
    idle_pj = energy_pj - energy_before;

    energy_before = energy_pj;
    launch(1'b1, 4'd1, 1'b0, '0, 1'b0, '0, '0);
    fast_cycle_to_edge();
    near_pj = energy_pj - energy_before;
    timing_near = 1'b1;
    pending_cycle = 0;

    energy_before = energy_pj;
    launch(1'b1, 4'd8, 1'b0, '0, 1'b0, '0, '0);
    fast_cycle_to_edge();
    far_pj = energy_pj - energy_before;
    start_reads();
    $display("near_energy_pj = %0.4f", near_pj - idle_pj);
    $display("far_energy_pj = %0.4f", far_pj - idle_pj);
  endtask

  // CALIBRATION AT 1 MHZ, THEN THE STIMULUS AT 100 MHZ
  initial begin
    int clocks;

    repeat (2) begin
      #(SLOW_HALF_NS) clk = 1'b1;
      #(SLOW_HALF_NS) clk = 1'b0;
    end
    #(SLOW_HALF_NS) clk = 1'b1;
    #(LAUNCH_NS) rst_n = 1'b1;
    clocks = 0;
    while (!cal_done && clocks < CAL_LIMIT) begin
      #(SLOW_HALF_NS - LAUNCH_NS) clk = 1'b0;
      #(SLOW_HALF_NS) clk = 1'b1;
      clocks++;
      #(LAUNCH_NS);
    end
    if (cal_done !== 1'b1) $fatal(1, "tb: cal_done did not rise within %0d clocks", CAL_LIMIT);
    $display("cal_clocks = %0d", clocks);
    #(SLOW_HALF_NS - 2 * LAUNCH_NS) clk = 1'b0;
    #(SLOW_HALF_NS) clk = 1'b1;
    edge_ns = $realtime;
    #0.001;

`include "far_reads_stimulus.svh"

    $display("tb: finished");
    $finish;
  end

endmodule
