module goose_tx_logic #(
    parameter int IDLE_BITS = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    input  logic valid,
    input  logic ready,
    input  logic vref_ok,
    output logic in,
    output logic rst,
    output logic take,
    output logic pd
);

  goose_ppm_encoder encoder (
      .clk  (clk),
      .rst_n(rst_n),
      .data (data),
      .valid(valid),
      .ready(ready),
      .in   (in),
      .rst  (rst),
      .take (take)
  );

  goose_sleep_controller #(
      .IDLE_BITS(IDLE_BITS)
  ) sleep_controller (
      .clk    (clk),
      .rst_n  (rst_n),
      .valid  (valid),
      .ready  (ready),
      .vref_ok(vref_ok),
      .pd     (pd)
  );

endmodule
