module goose_sleep_controller #(
    parameter int IDLE_BITS = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic valid,
    input  logic ready,
    input  logic vref_ok,
    output logic pd
);

  localparam int BIT_CLOCKS = 8;
  localparam int IDLE_CLOCKS = IDLE_BITS * BIT_CLOCKS;
  localparam int COUNT_WIDTH = $clog2(IDLE_CLOCKS + 1);
  // 1.6 us at 80 MHz, about five time constants of the comparator's filter on vref
  localparam int VREF_CLOCKS = 128;
  localparam int VREF_WIDTH = $clog2(VREF_CLOCKS + 1);

  // the last frame and the encoder's quiet clocks after it take up to 15
  // clocks from the fall of valid, and pd must not rise inside them
  if (IDLE_BITS < 2) begin : idle_bits_check
    $error("IDLE_BITS must be at least 2");
  end

  // ready and vref_ok synchronisers
  logic [1:0] ready_stages;
  logic [1:0] vref_stages;
  logic       ready_sync;
  logic       vref_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_stages <= 2'b00;
      vref_stages  <= 2'b00;
    end else begin
      ready_stages <= {ready_stages[0], ready};
      vref_stages  <= {vref_stages[0], vref_ok};
    end
  end

  assign ready_sync = ready_stages[1];
  assign vref_sync  = vref_stages[1];

  // vref settling
  // the comparator sees vref through a filter of up to 310 ns, so a reference
  // that has just returned still loses to the divider tap below the trip.
  // pd is released only after VREF_CLOCKS clocks of vref_ok in a row.
  logic [VREF_WIDTH-1:0] vref_count;
  logic                  vref_settled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) vref_count <= '0;
    else if (!vref_sync) vref_count <= '0;
    else if (!vref_settled) vref_count <= vref_count + 1'b1;
  end

  assign vref_settled = vref_count == VREF_WIDTH'(VREF_CLOCKS);

  // sleep state
  // wake_pending holds the first wake after reset and any wake asked for by
  // valid. pd is released only while the synchronised ready reads low, so
  // ready cannot come back on a brown-out decision taken before pd rose.
  // idle clocks count only while ready is high, so the macro stays enabled
  // until its first ready after a wake, and through a brown-out.
  // pd is held high whenever the synchronised vref_ok is low, mid-burst too,
  // because the macro cannot tell a low reference from a low vdd.
  logic                   wake_pending;
  logic [COUNT_WIDTH-1:0] idle_count;

  logic                   wake;
  logic                   sleep;

  assign wake  = pd && vref_settled && !ready_sync && (wake_pending || valid);
  assign sleep = !pd && !valid && ready_sync && idle_count == COUNT_WIDTH'(IDLE_CLOCKS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd           <= 1'b1;
      wake_pending <= 1'b1;
      idle_count   <= '0;
    end else begin
      if (!vref_sync) begin
        pd <= 1'b1;
      end else if (wake) begin
        pd           <= 1'b0;
        wake_pending <= 1'b0;
      end else if (sleep) begin
        pd <= 1'b1;
      end

      if (pd || valid || !ready_sync) idle_count <= '0;
      else idle_count <= idle_count + 1'b1;
    end
  end

endmodule
