`timescale 1ps/1ps

// Reset bench for pll_ctrl: a reset in every sequencer state, no unknown outputs
module reset_tb;

  localparam int REF_PERIOD   = 4000;
  localparam int QUADRATURE   = 1000;
  localparam int EDGE_OFFSET  = 100;
  localparam int SAMPLE_DELAY = 30;
  localparam int OUTPUT_BITS  = 35;

  localparam logic [2:0] CONFIG = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] CODES  = 3'd2;

  localparam logic [3:0] RESET       = 4'd0;
  localparam logic [3:0] BIAS_WAIT   = 4'd1;
  localparam logic [3:0] VMID_WAIT   = 4'd2;
  localparam logic [3:0] BAND_SEARCH = 4'd3;
  localparam logic [3:0] ACQUIRE     = 4'd4;
  localparam logic [3:0] PHASE_LOCK  = 4'd5;
  localparam logic [3:0] LOCKED      = 4'd6;
  localparam logic [3:0] STANDBY     = 4'd7;
  localparam logic [3:0] RELOCK      = 4'd8;

  logic        clk_ref   = 1'b0;
  logic        ck_i      = 1'b0;
  logic        ck_q      = 1'b0;
  logic        rst_n     = 1'b1;
  logic        si        = 1'b0;
  logic        sq        = 1'b0;
  logic        reg_we    = 1'b0;
  logic [2:0]  reg_addr  = STATUS;
  logic [15:0] reg_wdata = 16'h0000;
  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [4:0]  icp;
  logic [1:0]  msel;
  logic        ring_en;
  logic        div_rstn;
  logic        pd_en;
  logic        fd_en;
  logic        preset;
  logic        locked;
  logic        lol;
  logic        cal_fail;

  bit                   monitoring = 1'b0;
  bit                   stopped    = 1'b0;
  bit [OUTPUT_BITS-1:0] unknown_mask = '0;
  int                   passed = 0;
  int                   failed = 0;
  int                   reset_phase = 700;
  bit                   reserved_seen  = 1'b0;
  bit                   config_pending = 1'b0;
  logic [15:0]          config_value   = 16'h0000;

  pll_ctrl dut (.*);

  // Reference
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // Quadrant flops of pll_fdcp
  always @(posedge clk_ref) begin
    si <= #SAMPLE_DELAY ck_i;
    sq <= #SAMPLE_DELAY ck_q;
  end

  // Divided clock
  // The ring's divided frequency is (52 + 2 band) / 68 of the reference, so
  // band 8 is on target. There the divided clock follows REF as a locked loop
  // would, EDGE_OFFSET after each REF edge; elsewhere it runs free. The first
  // edge comes one reference period after the dividers are released.
  function automatic int divided_period();
    return (REF_PERIOD * 68) / (52 + 2 * int'(band));
  endfunction

  function automatic bit divider_running();
    return div_rstn === 1'b1 && ring_en === 1'b1 && !stopped;
  endfunction

  always begin : divider
    int half;
    ck_i = 1'b0;
    ck_q <= #QUADRATURE 1'b0;
    wait (div_rstn === 1'b1 && ring_en === 1'b1 && !stopped);
    @(posedge clk_ref);
    #(EDGE_OFFSET);
    while (divider_running()) begin
      if (band == 4'd8) begin
        ck_i = 1'b1;
        ck_q <= #QUADRATURE 1'b1;
        #(REF_PERIOD / 2) ck_i = 1'b0;
        ck_q <= #QUADRATURE 1'b0;
        @(posedge clk_ref);
        #(EDGE_OFFSET);
      end else begin
        half = divided_period() / 2;
        ck_i = 1'b1;
        ck_q <= #QUADRATURE 1'b1;
        #(half) ck_i = 1'b0;
        ck_q <= #QUADRATURE 1'b0;
        #(half);
      end
    end
  end

  // Unknown output bits
  // Icarus 13 gets $isunknown wrong on a concatenation, so each bit is tested.
  always #250
    if (monitoring) begin
      logic [OUTPUT_BITS-1:0] bits;
      bits = {reg_rdata, band, icp, msel, ring_en, div_rstn, pd_en, fd_en, preset, locked, lol, cal_fail};
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (bits[i] === 1'bx || bits[i] === 1'bz) unknown_mask[i] = 1'b1;
      if (reg_addr == STATUS && reg_rdata[3:0] > RELOCK) reserved_seen = 1'b1;
    end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic bit flags_low();
    return {ring_en, div_rstn, pd_en, fd_en, preset, locked, lol, cal_fail} === 8'h00;
  endfunction

  function automatic logic [3:0] status_state();
    return reg_addr == STATUS ? reg_rdata[3:0] : 4'hx;
  endfunction

  // Wait for a state, reading STATUS once a REF cycle
  task automatic wait_state(input logic [3:0] target, input int limit, output bit reached);
    reached = 1'b0;
    for (int cycle = 0; cycle < limit && !reached; cycle++) begin
      @(posedge clk_ref);
      #1;
      reached = status_state() === target;
    end
  endtask

  // Reset values, read at every address
  task automatic check_reset_values(input string where);
    bit good;
    good = 1'b1;
    for (int address = 0; address < 8; address++) begin
      @(negedge clk_ref);
      reg_addr = address[2:0];
      #1;
      good &= flags_low() && band === 4'd8 && msel === 2'd3 && (^icp) !== 1'bx;
      case (reg_addr)
        CONFIG:  good &= reg_rdata === 16'h0003;
        STATUS:  good &= reg_rdata === 16'h0000;
        CODES:   good &= reg_rdata === {5'd0, 2'd3, icp, 4'd8};
        default: good &= reg_rdata === 16'h0000;
      endcase
    end
    reg_addr = STATUS;
    check(good, {"reset values held ", where});
  endtask

  // One CONFIG write between two falling REF edges
  task automatic write_config(input logic [15:0] value);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = CONFIG;
    reg_wdata = value;
    @(negedge clk_ref);
    reg_we    = 1'b0;
    reg_addr  = STATUS;
  endtask

  // Reset away from a REF edge, held for eight cycles, then released on a
  // falling edge. Each reset lands at another phase of the REF cycle. A
  // pending CONFIG value is written on the first REF edge after the release.
  task automatic reset_here(input string where);
    #(reset_phase) rst_n = 1'b0;
    reset_phase = (reset_phase + 1300) % REF_PERIOD + 1;
    #1;
    check(flags_low() && band === 4'd8 && msel === 2'd3, {"outputs reset without a REF edge ", where});
    check_reset_values(where);
    @(negedge clk_ref);
    rst_n = 1'b1;
    if (config_pending) begin
      reg_we    = 1'b1;
      reg_addr  = CONFIG;
      reg_wdata = config_value;
      @(posedge clk_ref);
      #1;
      reg_we         = 1'b0;
      reg_addr       = STATUS;
      config_pending = 1'b0;
    end
  endtask

  // From a release to the first state after reset
  task automatic check_start(input logic [3:0] first, input string where);
    bit reached;
    @(posedge clk_ref);
    #1;
    check(status_state() === RESET && flags_low(), {"reset state after release ", where});
    wait_state(first, 3, reached);
    check(reached, $sformatf("state %0d on the third REF edge after release %s", first, where));
  endtask

  task automatic reach_and_reset(input logic [3:0] target, input int limit, input string where);
    bit reached;
    wait_state(target, limit, reached);
    check(reached, $sformatf("state %0d reached %s", target, where));
    reset_here(where);
  endtask

  // The bench stops with a failure if a step hangs
  initial begin
    #(10_000 * REF_PERIOD);
    $display("FAIL at %0t ps: bench did not finish", $time);
    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(1);
  end

  initial begin
    // Power-up reset with no REF edge yet
    #100 rst_n = 1'b0;
    monitoring = 1'b1;
    #1;
    check(flags_low() && band === 4'd8 && msel === 2'd3, "outputs reset at power-up");
    check_reset_values("at power-up");
    @(negedge clk_ref) rst_n = 1'b1;

    // Reset state
    @(posedge clk_ref);
    #1;
    check(status_state() === RESET, "state 0 after release");
    reset_here("in reset");

    // Cold start: bias wait, VMID wait, band search, acquire, phase lock, locked
    check_start(BIAS_WAIT, "in reset");
    reach_and_reset(BIAS_WAIT, 4, "in bias wait");
    check_start(BIAS_WAIT, "in bias wait");
    reach_and_reset(VMID_WAIT, 40, "in VMID wait");
    check_start(BIAS_WAIT, "in VMID wait");
    reach_and_reset(BAND_SEARCH, 200, "in band search");
    check_start(BIAS_WAIT, "in band search");
    reach_and_reset(ACQUIRE, 500, "in acquire");
    check_start(BIAS_WAIT, "in acquire");
    reach_and_reset(PHASE_LOCK, 600, "in phase lock");
    check_start(BIAS_WAIT, "in phase lock");
    reach_and_reset(LOCKED, 700, "in locked");

    // Loss of lock goes back to acquire with LOL set
    check_start(BIAS_WAIT, "in locked");
    begin
      bit reached;
      wait_state(LOCKED, 700, reached);
      check(reached && band === 4'd8 && locked, "cold start locks on band 8");
      stopped = 1'b1;
      repeat (4) @(posedge clk_ref);
      stopped = 1'b0;
      wait_state(ACQUIRE, 8, reached);
      check(reached && lol && !locked, "loss of lock goes to acquire with LOL set");
      config_pending = 1'b1;
      config_value   = 16'h2823;
      reset_here("in acquire after a loss of lock");
    end

    // Start from preset: phase lock on the third REF edge
    check_start(PHASE_LOCK, "with start from preset");
    check(div_rstn && ring_en && !preset, "start from preset releases the dividers with PRESET low");
    config_pending = 1'b1;
    config_value   = 16'h083f;
    reach_and_reset(LOCKED, 100, "in locked from preset");

    // Acquire timing out at band 15 sets CAL_FAIL
    check_start(BIAS_WAIT, "with band 15 forced");
    begin
      bit reached;
      wait_state(ACQUIRE, 200, reached);
      check(reached && band === 4'd15, "acquire reached at band 15");
      repeat (760) @(posedge clk_ref);
      check(cal_fail === 1'b1 && !locked, "CAL_FAIL after the acquire time-out at band 15");
      reset_here("with CAL_FAIL set");
    end
    check_start(BIAS_WAIT, "with CAL_FAIL set");

    // Standby from lock, and relock after it
    begin
      bit reached;
      wait_state(LOCKED, 700, reached);
      check(reached, "locked before standby");
      write_config(16'h4003);
      wait_state(STANDBY, 4, reached);
      repeat (4) @(posedge clk_ref);
      check(reached && !ring_en && !div_rstn && !pd_en, "standby stops the ring, the dividers and the detector");
      reset_here("in standby");
    end
    check_start(BIAS_WAIT, "in standby");
    begin
      bit reached;
      wait_state(LOCKED, 700, reached);
      write_config(16'h4003);
      wait_state(STANDBY, 4, reached);
      repeat (10) @(posedge clk_ref);
      write_config(16'h0003);
      wait_state(RELOCK, 4, reached);
      check(reached, "exit from standby to relock");
      repeat (5) @(posedge clk_ref);
      reset_here("in relock");
    end
    check_start(BIAS_WAIT, "in relock");
    repeat (20) @(posedge clk_ref);
    monitoring = 1'b0;

    check(!reserved_seen, "no state code above relock in STATUS");
    $display("unknown_outputs = %0d", $countones(unknown_mask));
    check(unknown_mask == '0, "every output bit known from the first reset on");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
