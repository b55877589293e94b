// one input and one output vector, because vlnggen orders scalar ports its
// own way. a d_cosim instance lists each vector msb first:
//   din  = {clk, rst_n, ready, valid, vref_ok}
//   dout = {in, rst, take, pd, data}
module goose_logic_cosim (
    input  logic [4:0] din,
    output logic [4:0] dout
);

  // two idle bits, the least the sleep controller allows, keep the wake
  // bench short
  localparam int IDLE_BITS = 2;

  logic clk;
  logic rst_n;
  logic ready;
  logic valid;
  logic vref_ok;

  assign {clk, rst_n, ready, valid, vref_ok} = din;

  // bench PRBS source
  logic       data;
  logic       frame_bit;
  logic       in;
  logic       rst;
  logic       take;
  logic       pd;

  goose_prbs_source source (
      .clk      (clk),
      .rst_n    (rst_n),
      .take     (take),
      .data     (data),
      .frame_bit(frame_bit)
  );

  goose_tx_logic #(
      .IDLE_BITS(IDLE_BITS)
  ) logic_top (
      .clk    (clk),
      .rst_n  (rst_n),
      .data   (data),
      .valid  (valid),
      .ready  (ready),
      .vref_ok(vref_ok),
      .in     (in),
      .rst    (rst),
      .take   (take),
      .pd     (pd)
  );

  // data carries the bit of the frame in progress, for the record
  assign dout = {in, rst, take, pd, frame_bit};

endmodule
