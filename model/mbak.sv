`timescale 1ns/1ps
// Timed real-number model of the MBAK register file around its calibration logic.
module mbak #(
  parameter real REPLICA_EXTRA_NA = 0.0  // extra leakers on the replica's far node, 0 in the macro
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  ra_addr,
  input  logic        ra_en,
  input  logic [3:0]  rb_addr,
  input  logic        rb_en,
  input  logic [3:0]  w_addr,
  input  logic        w_en,
  input  logic [15:0] w_data,
  output logic [15:0] ra_data,
  output logic [15:0] rb_data,
  output logic        cal_done,
  output logic [2:0]  keeper_code,
  output real         energy_pj,
  output real         standby_ua
);

  // The table also holds figures that only the benches read (CORNER, VDD_V).
  /* verilator lint_off UNUSEDPARAM */
  `include "mbak_params.svh"
  /* verilator lint_on UNUSEDPARAM */

  localparam logic [3:0] FIRST_FAR = 4'd4;  // registers 0 to 3 are near, 4 to 15 far
  localparam real REPLICA_LEAK_NA = 36.0 * I_STACK_NA + REPLICA_EXTRA_NA;
  localparam real FAR_LEAK_NA = 11.0 * I_STACK_NA;  // a zero read with eleven ones

  // Edge blocks compute in order with blocking assignments. mbak_cal, the only clocked logic
  // here, reads replica_fail, which changes at the falling edge alone.
  /* verilator lint_off BLKSEQ */

  int  errors;             // reads reported by $error, for two-state simulators
  real far_droop_mv;
  real replica_droop_mv;

  assign standby_ua = I_STANDBY_UA;

  // CALIBRATION LOGIC
  logic replica_en;
  logic replica_fail;
  logic replica_held;

  assign replica_fail = !replica_en || replica_held;

  // edge_toggle serves the transistor benches' edge count only.
  /* verilator lint_off PINCONNECTEMPTY */
  mbak_cal calibration (
    .clk,
    .rst_n,
    .replica_fail,
    .code(keeper_code),
    .cal_done,
    .replica_en,
    .edge_toggle()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // DROOP LAW
  function automatic real keeper_na(input logic [2:0] code);
    case (code)
      3'd0:    return I_KEEPER_NA_0;
      3'd1:    return I_KEEPER_NA_1;
      3'd2:    return I_KEEPER_NA_2;
      3'd3:    return I_KEEPER_NA_3;
      3'd4:    return I_KEEPER_NA_4;
      3'd5:    return I_KEEPER_NA_5;
      3'd6:    return I_KEEPER_NA_6;
      default: return I_KEEPER_NA_7;
    endcase
  endfunction

  // droop = I/G * (1 - exp(-t*G/C)), with G in nA/mV, C in fF and t in ns
  function automatic real droop_mv(input real leak_na, input real node_ff, input logic [2:0] code,
                                   input real evaluate_ns);
    real keeper_na_per_mv;
    keeper_na_per_mv = keeper_na(code) / V_KEEPER_MV;
    return leak_na / keeper_na_per_mv * (1.0 - $exp(-evaluate_ns * keeper_na_per_mv / node_ff));
  endfunction

  // Delays are rounded to the 1 ps time precision. A due time between two ticks would leave the
  // output loop waiting on zero-length delays.
  function automatic real on_grid(input real delay_ns);
    return $rtoi(delay_ns * 1000.0 + 0.5) / 1000.0;
  endfunction

  // STORAGE
  logic [15:0] words [16];

  // READ PORTS
  // Port 0 is A and port 1 is B. A port shows X from the rising edge until its word is ready at
  // port_due. The word can still lose its zeros at the falling edge of a far read.
  logic [15:0] port_word  [2];
  logic        port_ready [2];
  logic        port_far   [2];
  realtime     port_due   [2];
  int unsigned port_reads [2];  // wakes the port's output timing

  assign ra_data = port_ready[0] ? port_word[0] : 'x;
  assign rb_data = port_ready[1] ? port_word[1] : 'x;

  initial begin
    port_ready = '{1'b0, 1'b0};
    port_far   = '{1'b0, 1'b0};
  end

  // The loop delays only while port_due lies ahead. A read that starts before the last one is
  // ready moves port_due on, and the loop waits for it.
  for (genvar port = 0; port < 2; port++) begin : output_timing
    always begin
      @(port_reads[port]);
      /* verilator lint_off ZERODLY */
      while ($realtime < port_due[port]) #(port_due[port] - $realtime);
      /* verilator lint_on ZERODLY */
      port_ready[port] = 1'b1;
    end
  end

  function automatic logic [15:0] zeros_unknown(input logic [15:0] word);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (word[bit_index] !== 1'b1) word[bit_index] = 1'bx;
    return word;
  endfunction

  // RISING EDGE
  realtime rise_ns;

  always @(posedge clk) begin
    real cycle_pj;
    rise_ns  = $realtime;
    cycle_pj = E_IDLE_PJ;

    for (int port = 0; port < 2; port++) begin
      logic       enable;
      logic [3:0] address;
      logic       far;

      enable  = port == 0 ? ra_en : rb_en;
      address = port == 0 ? ra_addr : rb_addr;
      port_far[port] = 1'b0;
      if (enable === 1'b0) continue;

      // Enables are ignored before cal_done, so such a cycle costs the idle energy alone.
      if (cal_done !== 1'b1 || $isunknown(enable) || $isunknown(address)) begin
        errors++;
        if (cal_done !== 1'b1)
          $error("mbak: port %s reads register %0d before cal_done", port == 0 ? "A" : "B", address);
        else
          $error("mbak: port %s has an unknown enable or address", port == 0 ? "A" : "B");
        port_word[port]  = 'x;
        port_ready[port] = 1'b1;
        continue;
      end

      far = address >= FIRST_FAR;
      cycle_pj += far ? E_FAR_READ_PJ + $countones(words[address]) * E_FAR_ONE_PJ
                      : E_NEAR_READ_PJ + $countones(words[address]) * E_NEAR_ONE_PJ;

      if (w_en !== 1'b0 && w_addr == address) begin
        errors++;
        $error("mbak: port %s reads register %0d while it is written", port == 0 ? "A" : "B", address);
        port_word[port] = 'x;
      end else begin
        port_word[port] = words[address];
      end

      port_far[port]   = far;
      port_ready[port] = 1'b0;
      port_due[port]   = $realtime + on_grid(far ? T_FAR_NS : T_NEAR_NS);
      port_reads[port]++;
    end

    // A write of unknown enable or address may land in any register.
    if ($isunknown(w_en) || (w_en && $isunknown(w_addr))) begin
      errors++;
      $error("mbak: write with an unknown enable or address");
      for (int index = 0; index < 16; index++) words[index] = 'x;
    end else if (w_en) begin
      words[w_addr] = w_data;
      cycle_pj += E_WRITE_PJ;
    end

    energy_pj += cycle_pj;
  end

  // FALLING EDGE
  // The evaluate lasts the high phase just ended. The replica's flop captures its sense output
  // here and holds it through the next cycle. The read latches close here too, so a far read
  // whose droop has passed the trip margin keeps its ones and loses its zeros.
  always @(negedge clk) begin
    real high_ns;
    high_ns = $realtime - rise_ns;

    if ($isunknown(keeper_code)) begin
      replica_held <= 1'bx;
    end else begin
      replica_droop_mv = droop_mv(REPLICA_LEAK_NA, C_REPLICA_FF, keeper_code, high_ns);
      replica_held <= replica_droop_mv > TRIP_MARGIN_MV;
    end

    if (port_far[0] || port_far[1]) begin
      far_droop_mv = droop_mv(FAR_LEAK_NA, C_FAR_FF, keeper_code, high_ns);

      for (int port = 0; port < 2; port++) begin
        if (port_far[port] && far_droop_mv > TRIP_MARGIN_MV) begin
          errors++;
          $error("mbak: port %s far read droops %0.1f mV, past the %0.1f mV trip margin",
                 port == 0 ? "A" : "B", far_droop_mv, TRIP_MARGIN_MV);
          port_word[port] = zeros_unknown(port_word[port]);
        end
      end
    end
  end

  /* verilator lint_on BLKSEQ */

endmodule
