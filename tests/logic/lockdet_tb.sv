`timescale 1ps/1ps

// Lock detect and reset bench for pll_ctrl
module lockdet_tb;

  localparam int REF_PERIOD   = 4000;
  localparam int QUADRATURE   = 1000;
  localparam int SAMPLE_DELAY = 30;
  localparam int JITTER       = 3;
  // Three periods of count pipeline, then 64 good cycles
  localparam int LOCK_PERIODS = 67;
  // Acquire needs 64 quiet cycles before phase lock starts its own count
  localparam int RELOCK_PERIODS = 160;
  // Start from preset, band override 8, trim override 16, nsel 3
  localparam logic [15:0] PRESET_CONFIG = 16'h3c23;

  typedef enum int { DIVIDER_OFF, DIVIDER_NORMAL, DIVIDER_DOUBLE } divider_mode_t;

  logic       clk_ref = 1'b0;
  logic       ck_i    = 1'b0;
  logic       ck_q    = 1'b0;
  logic       rst_n;
  logic       si      = 1'b0;
  logic       sq      = 1'b0;
  logic        reg_we    = 1'b0;
  logic [2:0]  reg_addr  = 3'd1;
  logic [15:0] reg_wdata = 16'h0000;
  logic [15:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] icp;
  logic [1:0] msel;
  logic       ring_en;
  logic       div_rstn;
  logic       pd_en;
  logic       fd_en;
  logic       preset;
  logic       locked;
  logic       lol;
  logic       cal_fail;

  divider_mode_t mode = DIVIDER_OFF;
  int  offset      = 0;
  int  jitter_seed = 7;
  int  passed      = 0;
  int  failed      = 0;
  int  unknown_count = 0;
  time first_edge_time;
  time lock_time;
  time div_release_time;
  time pd_enable_time;
  time fd_enable_time;
  bit  lol_seen;
  bit  unlock_seen;

  pll_ctrl dut (.*);

  // Reference
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // Quadrant flops of pll_fdcp
  always @(posedge clk_ref) begin
    si <= #SAMPLE_DELAY ck_i;
    sq <= #SAMPLE_DELAY ck_q;
  end

  // Divided clocks
  task automatic pulse_ck_i(input int start, input int width);
    #(start) ck_i = 1'b1;
    #(width) ck_i = 1'b0;
  endtask

  task automatic pulse_ck_q(input int start, input int width);
    #(start) ck_q = 1'b1;
    #(width) ck_q = 1'b0;
  endtask

  function automatic int jitter_sample();
    return $random(jitter_seed) % (JITTER + 1);
  endfunction

  // The divider chain gives its first CK_i edge one reference period after
  // DIV_RSTN is released, so each REF edge schedules the next period's pulses.
  always @(posedge clk_ref) begin : divider
    int start_normal;
    int start_first;
    int start_second;
    if (div_rstn === 1'b1) begin
      case (mode)
        DIVIDER_NORMAL: begin
          start_normal = REF_PERIOD + offset + jitter_sample();
          fork
            pulse_ck_i(start_normal, REF_PERIOD / 2);
            pulse_ck_q(start_normal + QUADRATURE, REF_PERIOD / 2);
          join_none
        end
        DIVIDER_DOUBLE: begin
          start_first  = REF_PERIOD + offset + jitter_sample();
          start_second = start_first + REF_PERIOD / 2 + jitter_sample();
          fork
            pulse_ck_i(start_first, REF_PERIOD / 4);
            pulse_ck_q(start_first + QUADRATURE, REF_PERIOD / 4);
            pulse_ck_i(start_second, REF_PERIOD / 4);
            pulse_ck_q(start_second + QUADRATURE, REF_PERIOD / 4);
          join_none
        end
        default: ;
      endcase
    end
  end

  // Event times
  always @(posedge ck_i)     if (first_edge_time == 0) first_edge_time = $time;
  always @(posedge locked)   if (lock_time == 0) lock_time = $time;
  always @(negedge locked)   if (lock_time != 0) unlock_seen = 1'b1;
  always @(posedge lol)      lol_seen = 1'b1;
  always @(posedge div_rstn) div_release_time = $time;
  always @(posedge pd_en)    pd_enable_time = $time;
  always @(posedge fd_en)    fd_enable_time = $time;

  // Icarus 13 gets $isunknown wrong on a concatenation, so we use the
  // reduction XOR, which is X when any bit is X or Z.
  function automatic bit outputs_known();
    return (^{band, icp, msel, ring_en, div_rstn, pd_en, fd_en, preset, locked, lol, cal_fail,
              reg_rdata}) !== 1'bx;
  endfunction

  function automatic bit reset_state();
    return band == 4'd8 && msel == 2'd3 && !ring_en && !div_rstn && !pd_en
           && !fd_en && !preset && !locked && !lol && !cal_fail;
  endfunction

  // Unknown outputs at any time after the first reset
  always @(negedge clk_ref)
    if ($time > 0 && !outputs_known()) unknown_count++;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic wait_periods(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // Reset, then release rst_n away from a REF edge and write CONFIG on the
  // first REF edge after, as the co-simulation wrapper does
  task automatic restart(input divider_mode_t next_mode, input int next_offset);
    mode = DIVIDER_OFF;
    #(REF_PERIOD / 4) rst_n = 1'b0;
    #1;
    check(reset_state(), "reset values while rst_n is low");
    wait_periods(3);
    first_edge_time  = 0;
    lock_time        = 0;
    div_release_time = 0;
    pd_enable_time   = 0;
    fd_enable_time   = 0;
    lol_seen         = 1'b0;
    unlock_seen      = 1'b0;
    mode             = next_mode;
    offset           = next_offset;
    @(negedge clk_ref);
    rst_n     = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = 3'd0;
    reg_wdata = PRESET_CONFIG;
    @(negedge clk_ref);
    reg_we    = 1'b0;
    reg_addr  = 3'd1;
  endtask

  function automatic int periods_between(input time start, input time stop);
    return (stop - start + REF_PERIOD / 2) / REF_PERIOD;
  endfunction

  initial begin
    // Reset from an unknown power-up state, with no REF edge yet
    #100 rst_n = 1'b0;
    #1;
    check(outputs_known(), "outputs known at power-up reset");
    check(reset_state(), "reset values at power-up");

    // Start-up order
    restart(DIVIDER_NORMAL, 0);
    wait_periods(8);
    check(outputs_known(), "outputs known after reset release");
    check(div_release_time != 0 && !preset, "DIV_RSTN released and PRESET low");
    check(pd_enable_time - div_release_time == REF_PERIOD * 3 / 2, "PD_EN on the falling REF edge a period and a half after DIV_RSTN");
    check(fd_enable_time == pd_enable_time, "FD_EN with PD_EN");
    check(ring_en && band == 4'd8 && icp == 5'd16 && msel == 2'd3 && !cal_fail, "preset codes after reset");
    check(reg_rdata[3:0] == 4'd5, "start from preset goes to phase lock");

    // Static offset sweep through zero
    for (int step_offset = -300; step_offset <= 300; step_offset += 20) begin
      restart(DIVIDER_NORMAL, step_offset);
      wait_periods(100);
      check(locked && lock_time != 0, $sformatf("LOCKED set at offset %0d ps", step_offset));
      check(periods_between(first_edge_time, lock_time) == LOCK_PERIODS,
            $sformatf("LOCKED after 64 good cycles at offset %0d ps (took %0d periods)",
                      step_offset, periods_between(first_edge_time, lock_time)));
      check(!lol_seen && !unlock_seen, $sformatf("no LOL at offset %0d ps", step_offset));
      check(!fd_en && pd_en, $sformatf("FD_EN low in lock at offset %0d ps", step_offset));
    end

    // SQ high at every REF edge
    restart(DIVIDER_NORMAL, -1500);
    wait_periods(150);
    check(lock_time == 0 && !lol_seen, "no lock with SQ high");

    // Divided clocks never start
    restart(DIVIDER_OFF, 0);
    wait_periods(150);
    check(lock_time == 0 && !lol_seen, "no lock with CK_i and CK_q held low");

    // Divided clocks stop after lock
    restart(DIVIDER_NORMAL, 0);
    wait_periods(80);
    check(locked, "LOCKED before the divided clocks stop");
    mode = DIVIDER_OFF;
    wait_periods(8);
    check(!locked && lol, "LOCKED falls and LOL sets when CK_i and CK_q stop");
    check(fd_en, "FD_EN back on after loss of lock");

    // One missing divided pulse is tolerated, two are a loss of lock
    restart(DIVIDER_NORMAL, 0);
    wait_periods(80);
    check(locked, "LOCKED before one pulse is dropped");
    @(negedge clk_ref) mode = DIVIDER_OFF;
    @(negedge clk_ref) mode = DIVIDER_NORMAL;
    wait_periods(8);
    check(locked && !lol && !unlock_seen, "one failing cycle keeps LOCKED");
    @(negedge clk_ref) mode = DIVIDER_OFF;
    wait_periods(2);
    @(negedge clk_ref) mode = DIVIDER_NORMAL;
    wait_periods(8);
    check(!locked && lol, "two failing cycles clear LOCKED and set LOL");

    // CK_i at twice the reference. At -500 ps SQ is low at every REF edge,
    // so only the count can refuse the lock.
    for (int double_offset = 0; double_offset >= -500; double_offset -= 500) begin
      restart(DIVIDER_DOUBLE, double_offset);
      wait_periods(150);
      check(lock_time == 0 && !lol_seen,
            $sformatf("no lock with CK_i at twice the reference, offset %0d ps", double_offset));
    end

    restart(DIVIDER_NORMAL, 0);
    wait_periods(80);
    check(locked, "LOCKED before the ratio doubles");
    mode = DIVIDER_DOUBLE;
    wait_periods(8);
    check(!locked && lol, "LOCKED falls and LOL sets at twice the reference");

    // Lock again after a loss, through acquire
    mode = DIVIDER_NORMAL;
    wait_periods(RELOCK_PERIODS);
    check(locked && !lol, "LOCKED again and LOL cleared");

    // Asynchronous reset assertion
    @(negedge clk_ref) #(REF_PERIOD / 8) rst_n = 1'b0;
    #1;
    check(outputs_known() && reset_state(), "rst_n low resets outputs without a REF edge");

    check(unknown_count == 0, $sformatf("outputs known throughout (%0d unknown samples)", unknown_count));
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
