// the state s starts at 7'h7F. on every clock with take high the bit
// b = s[6] ^ s[5] is sent and s becomes {s[5:0], b}, so the bits sent are
// b0, b1, b2, ... of that recurrence from all ones.
module goose_prbs_source (
    input  logic clk,
    input  logic rst_n,
    input  logic take,
    output logic data,
    output logic frame_bit
);

  logic [6:0] state;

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

endmodule
