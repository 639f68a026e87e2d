`timescale 1ps/1ps

// Counts divided cycles per reference period with a 6-bit Gray counter on CK_i.
// The counter steps on the falling edge of CK_i, so at lock it moves 2 ns away
// from the REF edge that samples it. Only one bit changes per step, so the
// two-flop sample on REF reads either the old or the new value, and the
// difference of successive binary samples is the cycle count of one period.
module pll_count (
  input  logic       clk_ref,
  input  logic       ck_i,
  input  logic       rst_n,
  output logic [5:0] count,
  output logic [5:0] cycles
);

  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray_value);
    logic [5:0] binary_value;
    binary_value[5] = gray_value[5];
    for (int i = 4; i >= 0; i--)
      binary_value[i] = binary_value[i + 1] ^ gray_value[i];
    return binary_value;
  endfunction

  function automatic logic [5:0] binary_to_gray(input logic [5:0] binary_value);
    return binary_value ^ (binary_value >> 1);
  endfunction

  logic [5:0] gray;
  logic [5:0] gray_meta;
  logic [5:0] gray_sync;
  logic [5:0] sample;

  // Divided clock domain
  // The reset release is asynchronous to CK_i. That is safe because the
  // dividers hold CK_i low until DIV_RSTN rises, which is after this release.
  always_ff @(negedge ck_i or negedge rst_n)
    if (!rst_n)
      gray <= '0;
    else
      gray <= binary_to_gray(gray_to_binary(gray) + 6'd1);

  // Synchronizer on REF
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  assign sample = gray_to_binary(gray_sync);

  // Count and difference
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      count  <= '0;
      cycles <= '0;
    end else begin
      count  <= sample;
      cycles <= sample - count;
    end

endmodule
