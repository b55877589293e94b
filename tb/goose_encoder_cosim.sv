// one input and one output vector, because vlnggen orders scalar ports its
// own way. a d_cosim instance lists each vector msb first:
//   din  = {clk, rst_n, ready, valid}
//   dout = {in, rst, take, data}
module goose_encoder_cosim (
    input  logic [3:0] din,
    output logic [3:0] dout
);

  logic clk;
  logic rst_n;
  logic ready;
  logic valid;

  assign {clk, rst_n, ready, valid} = din;

  // bench PRBS source
  logic       data;
  logic       frame_bit;
  logic       in;
  logic       rst;
  logic       take;

  goose_prbs_source source (
      .clk      (clk),
      .rst_n    (rst_n),
      .take     (take),
      .data     (data),
      .frame_bit(frame_bit)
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

  // data carries the bit of the frame in progress, for the record
  assign dout = {in, rst, take, frame_bit};

endmodule
