`timescale 1ns/1ps
// Self-checking testbench of the MBAK model and the calibration logic inside it.
module mbak_tb;

  `include "mbak_params.svh"

  localparam real SLOW_NS = 1000.0;    // calibration clock, 1 MHz
  localparam real FAST_NS = 10.0;      // 100 MHz
  localparam real EVALUATE_NS = SLOW_NS / 2.0;
  localparam real SETUP_NS = 1.0;      // inputs change this long before the rising edge
  localparam real MARGIN_NS = 0.05;    // sampling distance from each expected change
  localparam real TOLERANCE = 1e-9;    // relative, for energy and droop
  localparam int  SEARCHES = 9;        // first holding code 0 to 7, then none
  localparam int  SEARCH_CLOCKS = 12;
  localparam int  INTERRUPT_AFTER = 6; // searches 3 to 8 are still stepping then

  // Two synchroniser clocks, the replica's enable and the judgement of code 0.
  localparam int  CLOCKS_AT_CODE_0 = 4;

  // EXPECTED SEARCH
  function automatic real keeper_na(input int code);
    case (code)
      0:       return I_KEEPER_NA_0;
      1:       return I_KEEPER_NA_1;
      2:       return I_KEEPER_NA_2;
      3:       return I_KEEPER_NA_3;
      4:       return I_KEEPER_NA_4;
      5:       return I_KEEPER_NA_5;
      6:       return I_KEEPER_NA_6;
      default: return I_KEEPER_NA_7;
    endcase
  endfunction

  function automatic real droop_mv(input real leak_na, input real node_ff, input int code,
                                   input real evaluate_ns);
    real conductance;
    conductance = keeper_na(code) / V_KEEPER_MV;
    return leak_na / conductance * (1.0 - $exp(-evaluate_ns * conductance / node_ff));
  endfunction

  // Replica leak at which a code droops by exactly the trip margin through one evaluate.
  function automatic real trip_leak_na(input int code);
    return TRIP_MARGIN_MV / droop_mv(1.0, C_REPLICA_FF, code, EVALUATE_NS);
  endfunction

  // Search k leaks midway, in the log sense, between the trip leaks of codes k-1 and k, so code
  // k-1 fails and code k holds. Search 8 leaks twice the trip leak of code 7.
  function automatic real extra_leak_na(input int search);
    if (search == 0) return 0.0;
    if (search == 8) return 2.0 * trip_leak_na(7) - 36.0 * I_STACK_NA;
    return $sqrt(trip_leak_na(search - 1) * trip_leak_na(search)) - 36.0 * I_STACK_NA;
  endfunction

  function automatic int expected_code(input int search);
    return search < 8 ? search : 7;
  endfunction

  // PINS
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  ra_addr = 4'd0;
  logic        ra_en = 1'b0;
  logic [3:0]  rb_addr = 4'd0;
  logic        rb_en = 1'b0;
  logic [3:0]  w_addr = 4'd0;
  logic        w_en = 1'b0;
  logic [15:0] w_data = 16'd0;
  logic [15:0] ra_data;
  logic [15:0] rb_data;
  logic        cal_done;
  logic [2:0]  keeper_code;
  real         energy_pj;
  real         standby_ua;

  mbak dut (.*);

  // SEARCH INSTANCES
  wire [SEARCHES-1:0]   search_done;
  wire [3*SEARCHES-1:0] search_codes;

  for (genvar search = 0; search < SEARCHES; search++) begin : searches
    mbak #(.REPLICA_EXTRA_NA(extra_leak_na(search))) model (
      .clk,
      .rst_n,
      .ra_addr(4'd0),
      .ra_en(1'b0),
      .rb_addr(4'd0),
      .rb_en(1'b0),
      .w_addr(4'd0),
      .w_en(1'b0),
      .w_data(16'd0),
      .ra_data(),
      .rb_data(),
      .cal_done(search_done[search]),
      .keeper_code(search_codes[3*search +: 3]),
      .energy_pj(),
      .standby_ua()
    );
  end

  // CHECKS
  int failures = 0;
  int expected_errors = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  function automatic bit close(input real value, input real expected);
    return value - expected <= TOLERANCE * expected && expected - value <= TOLERANCE * expected;
  endfunction

  task automatic check_premises();
    if (36.0 * I_STACK_NA >= trip_leak_na(0))
      fail("the replica fails at code 0 without extra leak, so no search holds at code 0");
    for (int code = 1; code < 8; code++)
      if (trip_leak_na(code) <= trip_leak_na(code - 1))
        fail($sformatf("the trip leak of code %0d is not above that of code %0d", code, code - 1));
    if (!(MARGIN_NS < T_NEAR_NS - MARGIN_NS && T_NEAR_NS + MARGIN_NS < T_FAR_NS - MARGIN_NS
          && T_FAR_NS + MARGIN_NS < FAST_NS / 2.0 - SETUP_NS))
      fail("the access times do not fit the sampling grid of the 100 MHz high phase");
    if (standby_ua != I_STANDBY_UA)
      fail($sformatf("standby_ua reads %g, the table gives %g", standby_ua, I_STANDBY_UA));
    for (int search = 0; search < SEARCHES; search++)
      $display("search %0d: replica leak %0.4g nA, expected code %0d after %0d clocks", search,
               36.0 * I_STACK_NA + extra_leak_na(search), expected_code(search),
               CLOCKS_AT_CODE_0 + expected_code(search));
  endtask

  // REFERENCE
  logic [15:0] reference [16];
  logic [15:0] shown [2];              // each port's output at the end of the last cycle
  logic [15:0] word [2];               // what a port shows from its access time on
  logic [15:0] before_access [2];      // what it shows from the edge until then
  real         access_ns [2];
  logic        far_read;

  initial shown = '{16'hxxxx, 16'hxxxx};

  // Icarus miscounts $countones of an array word indexed by a variable in an automatic task.
  function automatic int ones(input logic [15:0] word);
    int count = 0;
    for (int index = 0; index < 16; index++) count += int'(word[index] === 1'b1);
    return count;
  endfunction

  function automatic logic [15:0] port_output(input int port);
    return port == 0 ? ra_data : rb_data;
  endfunction

  task automatic check_ports(input real since_edge_ns);
    for (int port = 0; port < 2; port++) begin
      logic [15:0] expected;
      expected = since_edge_ns >= access_ns[port] ? word[port] : before_access[port];
      if (port_output(port) !== expected)
        fail($sformatf("port %s shows %h %0.2f ns after the edge, expected %h",
                       port == 0 ? "A" : "B", port_output(port), since_edge_ns, expected));
    end
  endtask

  // ONE CLOCK CYCLE
  // The inputs are set before the call. Both ports are sampled just before and after each access
  // time and at the end of the cycle, energy and the error count just after the edge.
  task automatic cycle(input real period_ns);
    real cycle_pj;
    real energy_before_pj;
    real elapsed_ns;
    real sample_ns [4];

    cycle_pj = E_IDLE_PJ;
    far_read = 1'b0;

    for (int port = 0; port < 2; port++) begin
      logic       enable;
      logic [3:0] address;
      logic       far;

      enable  = port == 0 ? ra_en : rb_en;
      address = port == 0 ? ra_addr : rb_addr;
      far     = address >= 4;

      if (!enable) begin
        word[port]          = shown[port];
        before_access[port] = shown[port];
        access_ns[port]     = 0.0;
      end else if (!cal_done) begin
        word[port]          = 'x;
        before_access[port] = 'x;
        access_ns[port]     = 0.0;
        expected_errors++;
      end else begin
        before_access[port] = 'x;
        access_ns[port]     = far ? T_FAR_NS : T_NEAR_NS;
        far_read           |= far;
        cycle_pj += far ? E_FAR_READ_PJ + ones(reference[address]) * E_FAR_ONE_PJ
                        : E_NEAR_READ_PJ + ones(reference[address]) * E_NEAR_ONE_PJ;
        if (w_en && w_addr == address) begin
          word[port] = 'x;
          expected_errors++;
        end else begin
          word[port] = reference[address];
        end
      end
    end

    if (w_en) begin
      reference[w_addr] = w_data;
      cycle_pj += E_WRITE_PJ;
    end

    energy_before_pj = energy_pj;
    #(SETUP_NS);
    clk = 1'b1;

    #(MARGIN_NS);
    check_ports(MARGIN_NS);
    if (!close(energy_pj - energy_before_pj, cycle_pj))
      fail($sformatf("the cycle cost %g pJ, expected %g pJ", energy_pj - energy_before_pj, cycle_pj));
    if (dut.errors != expected_errors)
      fail($sformatf("the model reported %0d errors, expected %0d", dut.errors, expected_errors));

    sample_ns = '{T_NEAR_NS - MARGIN_NS, T_NEAR_NS + MARGIN_NS, T_FAR_NS - MARGIN_NS, T_FAR_NS + MARGIN_NS};
    elapsed_ns = MARGIN_NS;
    foreach (sample_ns[index]) begin
      #(sample_ns[index] - elapsed_ns);
      elapsed_ns = sample_ns[index];
      check_ports(elapsed_ns);
    end

    #(period_ns / 2.0 - elapsed_ns);
    clk = 1'b0;
    #(period_ns / 2.0 - SETUP_NS);
    check_ports(period_ns - SETUP_NS);
    shown[0] = word[0];
    shown[1] = word[1];

    if (far_read && !close(dut.far_droop_mv, droop_mv(11.0 * I_STACK_NA, C_FAR_FF, keeper_code, period_ns / 2.0)))
      fail($sformatf("far_droop_mv reads %g, the droop law gives %g", dut.far_droop_mv,
                     droop_mv(11.0 * I_STACK_NA, C_FAR_FF, keeper_code, period_ns / 2.0)));
  endtask

  task automatic idle();
    ra_en = 1'b0;
    rb_en = 1'b0;
    w_en  = 1'b0;
  endtask

  task automatic read(input logic [3:0] a_address, input logic a_enable,
                      input logic [3:0] b_address, input logic b_enable);
    ra_addr = a_address;
    ra_en   = a_enable;
    rb_addr = b_address;
    rb_en   = b_enable;
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    w_addr = address;
    w_data = data;
    w_en   = 1'b1;
  endtask

  // SEARCHES
  task automatic check_searches(input int clocks);
    for (int search = 0; search < SEARCHES; search++) begin
      logic done;
      done = clocks >= CLOCKS_AT_CODE_0 + expected_code(search);
      if (search_done[search] !== done)
        fail($sformatf("search %0d shows cal_done %b after %0d clocks, expected %b",
                       search, search_done[search], clocks, done));
    end
    if (cal_done !== (clocks >= CLOCKS_AT_CODE_0))
      fail($sformatf("dut shows cal_done %b after %0d clocks", cal_done, clocks));
  endtask

  task automatic check_codes(input string when);
    for (int search = 0; search < SEARCHES; search++)
      if (search_codes[3*search +: 3] !== 3'(expected_code(search)))
        fail($sformatf("search %0d ends at code %0d %s, expected %0d", search,
                       search_codes[3*search +: 3], when, expected_code(search)));
    if (keeper_code !== 3'd0)
      fail($sformatf("dut ends at code %0d %s, expected 0", keeper_code, when));
  endtask

  task automatic check_reset();
    if (search_done !== '0 || search_codes !== '0 || cal_done !== 1'b0 || keeper_code !== 3'd0)
      fail("cal_done or a code is not cleared by reset");
  endtask

  // Releases reset and runs the search. With read_early, both ports read in the first clock,
  // before cal_done. With interrupt_after above zero, reset is pulsed after that many clocks.
  task automatic search_after_release(input string when, input bit read_early, input int interrupt_after);
    rst_n = 1'b1;
    for (int clocks = 1; clocks <= SEARCH_CLOCKS; clocks++) begin
      if (read_early && clocks == 1) read(4'd7, 1'b1, 4'd1, 1'b1);
      else idle();
      cycle(SLOW_NS);
      check_searches(clocks);
      if (clocks == interrupt_after) begin
        pulse_reset();
        return;
      end
    end
    check_codes(when);
  endtask

  task automatic pulse_reset();
    idle();
    rst_n = 1'b0;
    #(MARGIN_NS);
    check_reset();
    repeat (2) cycle(SLOW_NS);
  endtask

  // WATCHDOG
  initial begin
    #(100 * SEARCH_CLOCKS * SLOW_NS);
    $fatal(1, "mbak_tb did not reach its end");
  end

  // SEQUENCE
  logic [15:0] lfsr = 16'hace1;

  function automatic logic [15:0] next_random();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr;
  endfunction

  initial begin
    check_premises();

    // RESET WITH THE CLOCK RUNNING
    repeat (3) cycle(SLOW_NS);
    check_reset();

    $display("case: reads before cal_done, in reset and in the search, which the model reports");
    read(4'd2, 1'b1, 4'd9, 1'b1);
    cycle(SLOW_NS);

    // SEARCHES
    // The first search is cut short by reset, the second runs to its end, and reset is pulsed
    // after cal_done before the third.
    search_after_release("in the first search", 1'b1, INTERRUPT_AFTER);
    search_after_release("after a reset in the search", 1'b0, 0);
    pulse_reset();
    search_after_release("after a reset past cal_done", 1'b0, 0);

    // READS AT 1 MHZ
    write(4'd5, 16'h00ff);
    cycle(SLOW_NS);
    $display("case: reads of the register written in the same cycle, which the model reports");
    write(4'd5, 16'h5a5a);
    read(4'd5, 1'b1, 4'd5, 1'b1);
    cycle(SLOW_NS);
    idle();
    read(4'd5, 1'b1, 4'd5, 1'b1);
    cycle(SLOW_NS);
    idle();
    write(4'd12, 16'h0001);
    cycle(SLOW_NS);
    idle();
    read(4'd12, 1'b1, 4'd2, 1'b1);
    cycle(SLOW_NS);
    idle();

    // WRITES AT 100 MHZ
    // Registers 0 and 1 hold no ones and all ones in the near partition, 4 and 15 in the far.
    for (int address = 0; address < 16; address++) begin
      case (address)
        0, 4:    write(address[3:0], 16'h0000);
        1, 15:   write(address[3:0], 16'hffff);
        default: write(address[3:0], next_random());
      endcase
      cycle(FAST_NS);
    end
    idle();
    cycle(FAST_NS);

    // READS AT 100 MHZ
    for (int address = 0; address < 16; address++) begin
      read(address[3:0], 1'b1, 4'(15 - address), 1'b1);
      cycle(FAST_NS);
    end

    // Each port alone, the other keeping its last output, so that a read of one port is seen
    // to leave the word intact for the other.
    for (int address = 0; address < 16; address++) begin
      read(address[3:0], 1'b1, 4'd0, 1'b0);
      cycle(FAST_NS);
      read(4'd0, 1'b0, address[3:0], 1'b1);
      cycle(FAST_NS);
      read(address[3:0], 1'b1, address[3:0], 1'b1);
      cycle(FAST_NS);
    end

    // Reads and writes of other registers in every cycle
    for (int step = 0; step < 32; step++) begin
      read(4'(step), 1'b1, 4'(step + 4), 1'b1);
      write(4'(step + 9), next_random());
      cycle(FAST_NS);
    end
    idle();

    for (int address = 0; address < 16; address++) begin
      read(4'(15 - address), 1'b1, address[3:0], 1'b1);
      cycle(FAST_NS);
    end
    idle();
    repeat (2) cycle(FAST_NS);

    $display("model errors: %0d reported, %0d expected", dut.errors, expected_errors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
