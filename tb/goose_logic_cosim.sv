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

  // bench PRBS source, as in the encoder's wrapper
  logic [6:0] state;
  logic       data;
  logic       frame_bit;
  logic       in;
  logic       rst;
  logic       take;
  logic       pd;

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
