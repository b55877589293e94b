module goose_ppm_encoder (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    input  logic valid,
    input  logic ready,
    output logic in,
    output logic rst,
    output logic take
);

  // ready synchroniser
  // ready low clears both stages at once, and ready high is passed through
  // them. the synchronised ready resets every frame register asynchronously,
  // so in drops and rst rises as soon as the macro withdraws ready, while
  // every release is timed by clk.
  logic ready_clear_n;
  logic ready_meta;
  logic ready_sync;

  assign ready_clear_n = rst_n & ready;

  always_ff @(posedge clk or negedge ready_clear_n) begin
    if (!ready_clear_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= 1'b1;
      ready_sync <= ready_meta;
    end
  end

  localparam logic [2:0] QUIET_CLOCKS = 3'd5;

  // frame state
  logic       busy;
  logic [2:0] phase;
  logic       bit_value;
  logic [2:0] quiet;
  logic       idle;

  logic       busy_next;
  logic [2:0] phase_next;
  logic       bit_next;
  logic       take_next;
  logic [2:0] quiet_next;
  logic       idle_next;

  always_comb begin
    busy_next  = busy;
    phase_next = phase;
    bit_next   = bit_value;

    if (take) begin
      busy_next  = 1'b1;
      phase_next = 3'd0;
      bit_next   = data;
    end else if (busy) begin
      phase_next = phase + 3'd1;
      if (phase == 3'd7) busy_next = 1'b0;
    end

    // the next bit is taken in the last clock of a frame, so frames follow
    // each other without a gap while valid stays high
    take_next = valid && !take && (!busy || phase == 3'd6);

    // burst edges
    // a burst opens with the clock that takes its first bit and closes
    // QUIET_CLOCKS clocks after its last frame. with rst released on the
    // falling edge after that, the anode is reset for half a bit and a half
    // clock before the keeper alone holds it.
    if (take_next || busy_next) quiet_next = 3'd0;
    else if (quiet == QUIET_CLOCKS) quiet_next = quiet;
    else quiet_next = quiet + 3'd1;
    idle_next = quiet_next == QUIET_CLOCKS;
  end

  // pulse windows
  // window_first covers the first half of a frame that sends 0, and
  // window_second the second half of a frame that sends 1
  logic window_first_next;
  logic window_second_next;
  logic in_next;

  assign window_first_next  = busy_next && !bit_next && !phase_next[2];
  assign window_second_next = busy_next && bit_next && phase_next[2];
  assign in_next = (window_first_next || window_second_next) && phase_next[1:0] != 2'd0;

  logic window_first;
  logic window_second;

  always_ff @(posedge clk or negedge ready_sync) begin
    if (!ready_sync) begin
      busy          <= 1'b0;
      phase         <= 3'd0;
      bit_value     <= 1'b0;
      take          <= 1'b0;
      window_first  <= 1'b0;
      window_second <= 1'b0;
      in            <= 1'b0;
    end else begin
      busy          <= busy_next;
      phase         <= phase_next;
      bit_value     <= bit_next;
      take          <= take_next;
      window_first  <= window_first_next;
      window_second <= window_second_next;
      in            <= in_next;
    end
  end

  // rst high between bursts
  // also before ready and through reset, because VBIAS may still be absent
  // then, and the reset pmos would drive the emitter forward
  always_ff @(posedge clk or negedge ready_sync) begin
    if (!ready_sync) begin
      quiet <= QUIET_CLOCKS;
      idle  <= 1'b1;
    end else begin
      quiet <= quiet_next;
      idle  <= idle_next;
    end
  end

  // rst release half a clock into the window
  // each window is copied on the falling edge, and rst is the window gated
  // by its copy. rst therefore rises on a falling edge and falls with the
  // window on a rising edge. the two inputs of each gate change on opposite
  // clock edges, so rst cannot glitch, and windows in adjacent halves (1 then
  // 0) have separate copies, so rst still drops for half a clock between
  // them. the idle term is gated the same way.
  logic armed_first;
  logic armed_second;
  logic armed_idle;

  always_ff @(negedge clk or negedge ready_sync) begin
    if (!ready_sync) begin
      armed_first  <= 1'b0;
      armed_second <= 1'b0;
      armed_idle   <= 1'b1;
    end else begin
      armed_first  <= window_first;
      armed_second <= window_second;
      armed_idle   <= idle;
    end
  end

  assign rst = (window_first && armed_first) || (window_second && armed_second) || (idle && armed_idle);

endmodule
