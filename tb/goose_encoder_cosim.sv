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
  // the state s starts at 7'h7F. on every clock with take high the bit
  // b = s[6] ^ s[5] is sent and s becomes {s[5:0], b}, so the bits sent are
  // b0, b1, b2, ... of that recurrence from all ones.
  logic [6:0] state;
  logic       data;
  logic       frame_bit;
  logic       in;
  logic       rst;
  logic       take;

  assign data = state[6] ^ state[5];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= 7'h7F;
      frame_bit <= 1'b0;
    end else if (take) begin
      state     <= {state[5:0], data};
      frame_bit <= data;
    end
  end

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
