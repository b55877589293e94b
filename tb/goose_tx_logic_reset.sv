`timescale 1ns / 1ps

module goose_tx_logic_reset;

  localparam int IDLE_BITS = 2;
  localparam real HALF_PERIOD = 6.25;

  logic clk_running;
  logic clk_stopped;
  logic rst_n;
  logic data;
  logic valid;
  logic ready;
  logic vref_ok;

  logic [3:0] running_outputs;
  logic [3:0] stopped_outputs;

  goose_tx_logic #(
      .IDLE_BITS(IDLE_BITS)
  ) running (
      .clk    (clk_running),
      .rst_n  (rst_n),
      .data   (data),
      .valid  (valid),
      .ready  (ready),
      .vref_ok(vref_ok),
      .in     (running_outputs[3]),
      .rst    (running_outputs[2]),
      .take   (running_outputs[1]),
      .pd     (running_outputs[0])
  );

  goose_tx_logic #(
      .IDLE_BITS(IDLE_BITS)
  ) stopped (
      .clk    (clk_stopped),
      .rst_n  (rst_n),
      .data   (data),
      .valid  (valid),
      .ready  (ready),
      .vref_ok(vref_ok),
      .in     (stopped_outputs[3]),
      .rst    (stopped_outputs[2]),
      .take   (stopped_outputs[1]),
      .pd     (stopped_outputs[0])
  );

  initial begin
    clk_running = 1'b0;
    forever #(HALF_PERIOD) clk_running = !clk_running;
  end

  assign clk_stopped = 1'b0;

  // unknown outputs
  // each output of each instance is counted once, however often it is
  // unknown. sampling starts once reset is asserted and is offset from the
  // clock edges, so every sample sees settled outputs.
  string output_names[4] = '{"pd", "take", "rst", "in"};
  logic checking = 1'b0;
  logic [3:0] running_unknown = '0;
  logic [3:0] stopped_unknown = '0;
  int samples = 0;

  initial begin
    #0.3;
    forever begin
      if (checking) begin
        samples++;
        for (int i = 0; i < 4; i++) begin
          if ($isunknown(running_outputs[i]) && !running_unknown[i]) begin
            running_unknown[i] = 1'b1;
            $display("unknown output: %s = %b with the clock running at %0.1f ns",
                     output_names[i], running_outputs[i], $realtime);
          end
          if ($isunknown(stopped_outputs[i]) && !stopped_unknown[i]) begin
            stopped_unknown[i] = 1'b1;
            $display("unknown output: %s = %b with the clock stopped at %0.1f ns",
                     output_names[i], stopped_outputs[i], $realtime);
          end
        end
      end
      #1;
    end
  end

  // macro stand-in
  // ready follows pd a few clocks late, as the macro's wake and power-down do
  logic inputs_known = 1'b0;

  always @(posedge clk_running) begin
    if (inputs_known) ready <= #40 !running_outputs[0];
  end

  // the run must reach a burst, or it has tested nothing after reset
  int bits_taken = 0;

  always @(posedge clk_running) begin
    if (running_outputs[1] === 1'b1) bits_taken++;
  end

  task automatic send_bits(input int count);
    for (int i = 0; i < count; i++) begin
      do @(posedge clk_running); while (running_outputs[1] !== 1'b1);
      data <= i[0];
    end
  endtask

  initial begin
    rst_n   = 1'bx;
    data    = 1'bx;
    valid   = 1'bx;
    ready   = 1'bx;
    vref_ok = 1'bx;

    // reset with every input unknown
    #20.1 rst_n = 1'b0;
    checking = 1'b1;
    #100;

    // release
    data    = 1'b0;
    valid   = 1'b0;
    ready   = 1'b0;
    vref_ok = 1'b0;
    inputs_known = 1'b1;
    #50 rst_n = 1'b1;
    #200;

    // wake, a burst and the sleep after it, clock running
    vref_ok = 1'b1;
    #400 valid = 1'b1;
    send_bits(6);
    valid = 1'b0;
    #(IDLE_BITS * 8 * 2 * HALF_PERIOD + 600);
    valid = 1'b1;
    send_bits(3);

    // reset in mid-burst, then released with inputs held
    #3.1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #500;

    if (bits_taken < 9) $fatal(1, "only %0d bits were taken after reset", bits_taken);
    $display("unknown_outputs = %0d",
             $countones(running_unknown) + $countones(stopped_unknown));
    $finish;
  end

endmodule
