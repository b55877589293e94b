`timescale 1ns / 1ps

module goose_encoder_bench;

  localparam int IDLE_BITS = 8;
  localparam int IDLE_CLOCKS = IDLE_BITS * 8;
  localparam int VREF_CLOCKS = 128;
  localparam real PERIOD = 12.5;
  localparam real BIT_NS = 100.0;
  localparam real ONSET_A = 10e-6;
  localparam real CHARGE_MIN = 3.0e-12;
  localparam real CHARGE_MAX = 4.4e-12;
  localparam real TRIP_FLOOR = 2.80;
  localparam real WAKE_LIMIT_NS = 5000.0;
  localparam int MAX_FRAMES = 256;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic data;
  logic valid = 1'b0;
  logic vref_ok = 1'b0;
  logic in;
  logic rst;
  logic take;
  logic pd;
  logic ready;

  real vdd;
  real vddl;
  real vbias;
  real vref = 1.2;
  real i_anode;
  real charge_last;

  real vdd_nominal = 3.3;
  real vddl_nominal = 1.8;
  real vbias_nominal = 8.0;

  always #(PERIOD / 2) clk = !clk;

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

  goose_tx_model macro (
      .in         (in),
      .rst        (rst),
      .pd         (pd),
      .vdd        (vdd),
      .vddl       (vddl),
      .vbias      (vbias),
      .vref       (vref),
      .ready      (ready),
      .i_anode    (i_anode),
      .charge_last(charge_last)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("failure at %0.1f ns: %s", $realtime, message);
  endtask

  // data source
  // a 7-bit prbs from all ones, advanced on every bit taken
  logic [6:0] prbs = 7'h7F;

  assign data = prbs[6] ^ prbs[5];

  // frames
  // a frame starts on the clock edge that samples take high and lasts one
  // bit. a frame that ready cuts short may lose its packet, never gain one.
  real  frame_start  [MAX_FRAMES];
  logic frame_bit    [MAX_FRAMES];
  int   frame_packets[MAX_FRAMES];
  int   frame_half   [MAX_FRAMES];
  logic frame_cut    [MAX_FRAMES];
  int   frames = 0;
  int   bits_taken = 0;

  always @(posedge clk) begin
    if (take === 1'b1) begin
      if (ready !== 1'b1) fail("a bit is taken while ready is low");
      if (frames < MAX_FRAMES) begin
        frame_start[frames]   = $realtime;
        frame_bit[frames]     = data;
        frame_packets[frames] = 0;
        frame_half[frames]    = -1;
        frame_cut[frames]     = 1'b0;
        frames++;
      end
      bits_taken++;
      prbs <= {prbs[5:0], data};
    end
  end

  always @(negedge ready) begin
    if (frames > 0 && $realtime < frame_start[frames-1] + BIT_NS) frame_cut[frames-1] = 1'b1;
  end

  // packets
  logic emitting = 1'b0;
  int   packet_frame = -1;
  int   packets = 0;
  real  below_floor_since = -1.0;

  always @(i_anode) begin
    if (!emitting && i_anode > ONSET_A) begin
      emitting = 1'b1;
      packets++;
      if (ready !== 1'b1) fail("a packet is emitted while ready is low");
      if (below_floor_since >= 0.0 && $realtime > below_floor_since + 2.0 * BIT_NS)
        fail($sformatf("a packet %0.1f ns after vdd fell below %0.2f V", $realtime - below_floor_since, TRIP_FLOOR));
      if (frames == 0 || $realtime >= frame_start[frames-1] + BIT_NS) fail("a packet outside every frame");
      else begin
        frame_packets[frames-1]++;
        frame_half[frames-1] = $realtime >= frame_start[frames-1] + BIT_NS / 2.0;
        packet_frame = frames - 1;
      end
    end else if (emitting && i_anode <= ONSET_A) begin
      emitting = 1'b0;
    end
  end

  // the model posts a packet's charge as its window closes, and a packet
  // that ready cuts short is left out
  always @(negedge in) begin
    int frame;
    frame = packet_frame;
    packet_frame = -1;
    #5;
    if (frame >= 0 && !frame_cut[frame] && (charge_last < CHARGE_MIN || charge_last > CHARGE_MAX))
      fail($sformatf("bit %0d carries %0.3f pC", frame, charge_last * 1e12));
  end

  always @(vdd) begin
    if (vdd < TRIP_FLOOR && below_floor_since < 0.0) below_floor_since = $realtime;
    else if (vdd >= TRIP_FLOOR) below_floor_since = -1.0;
  end

  always @(posedge in) begin
    if (ready !== 1'b1) fail("in rises while ready is low");
  end

  // sleep controller rules
  // clocks are counted on the edges that the controller sees. its ready and
  // vref_ok synchronisers lag two clocks, so pd may move up to four clocks late,
  // and pd is released only after 1.6 us (VREF_CLOCKS) of vref_ok.
  int   vref_high_clocks = 0;
  int   vref_low_clocks = 0;
  logic first_wake = 1'b1;
  logic pd_before = 1'b1;
  int   idle_clocks = 0;
  int   ready_low_clocks = 0;
  int   waiting_clocks = 0;
  logic late_reported = 1'b0;
  logic vref_reported = 1'b0;

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (vref_ok === 1'b1) begin
        vref_high_clocks++;
        vref_low_clocks = 0;
        vref_reported = 1'b0;
      end else begin
        vref_low_clocks++;
        vref_high_clocks = 0;
      end

      if (pd !== 1'b1 && vref_low_clocks > 4 && !vref_reported) begin
        fail($sformatf("pd is low %0d clocks after vref_ok fell", vref_low_clocks));
        vref_reported = 1'b1;
      end

      if (pd_before === 1'b0 && pd === 1'b1) begin
        if (idle_clocks < IDLE_CLOCKS && vref_low_clocks == 0)
          fail($sformatf("pd rises after %0d idle clocks", idle_clocks));
        ready_low_clocks = 0;
        waiting_clocks   = 0;
        late_reported    = 1'b0;
      end

      if (pd_before === 1'b1 && pd === 1'b0) begin
        if (ready_low_clocks < 2) fail($sformatf("pd is released after ready was seen low on %0d clocks", ready_low_clocks));
        if (vref_high_clocks < VREF_CLOCKS) fail($sformatf("pd is released after vref_ok was seen high on %0d clocks", vref_high_clocks));
        if (!first_wake && valid !== 1'b1) fail("pd is released without new data");
        first_wake = 1'b0;
      end

      if (pd === 1'b0 && valid === 1'b0 && ready === 1'b1) idle_clocks++;
      else idle_clocks = 0;
      if (pd === 1'b0 && idle_clocks > IDLE_CLOCKS + 4 && !late_reported) begin
        fail($sformatf("pd still low after %0d idle clocks", idle_clocks));
        late_reported = 1'b1;
      end

      if (pd === 1'b1 && ready === 1'b0) ready_low_clocks++;
      if (pd === 1'b1 && (valid === 1'b1 || first_wake) && vref_high_clocks >= VREF_CLOCKS + 3 && ready_low_clocks >= 3) waiting_clocks++;
      if (waiting_clocks > 4 && !late_reported) begin
        fail("pd is not released on new data");
        late_reported = 1'b1;
      end
    end
    pd_before = pd;
  end

  // host steps
  task automatic wait_ready(input string step);
    real start = $realtime;
    while (ready !== 1'b1 && $realtime < start + WAKE_LIMIT_NS) @(posedge clk);
    if (ready !== 1'b1) fail($sformatf("ready does not rise within %0.0f ns (%s)", WAKE_LIMIT_NS, step));
  endtask

  task automatic wait_pd(input string step);
    int clocks = 0;
    while (pd !== 1'b1 && clocks < IDLE_CLOCKS + 16) begin
      @(posedge clk);
      clocks++;
    end
    if (pd !== 1'b1) fail($sformatf("pd does not rise (%s)", step));
    repeat (2) @(posedge clk);
  endtask

  task automatic send(input int count, input string step);
    int target = bits_taken + count;
    real start = $realtime;
    valid <= 1'b1;
    while (bits_taken < target && $realtime < start + WAKE_LIMIT_NS + (count + 2) * BIT_NS) @(posedge clk);
    if (bits_taken < target) fail($sformatf("%0d of %0d bits taken (%s)", count - (target - bits_taken), count, step));
    valid <= 1'b0;
  endtask

  task automatic ramp_vdd(input real target, input real duration);
    real from = vdd;
    for (int step = 1; step <= 100; step++) begin
      #(duration / 100.0);
      vdd = from + (target - from) * step / 100.0;
    end
  endtask

  // judgement of every frame
  task automatic judge_frames();
    int judged = 0;
    for (int i = 0; i < frames; i++) begin
      if (frame_packets[i] > 1) fail($sformatf("bit %0d at %0.1f ns gives %0d packets", i, frame_start[i], frame_packets[i]));
      else if (frame_packets[i] == 0 && !frame_cut[i]) fail($sformatf("bit %0d at %0.1f ns gives no packet", i, frame_start[i]));
      else if (frame_packets[i] == 1 && frame_half[i] != frame_bit[i])
        fail($sformatf("bit %0d at %0.1f ns sends %0d in the wrong half", i, frame_start[i], frame_bit[i]));
      if (!frame_cut[i]) judged++;
    end
    if (frames >= MAX_FRAMES) fail("more bits than the bench records");
    $display("bits judged: %0d of %0d, packets: %0d", judged, frames, packets);
  endtask

  int bits_before_dip = 0;
  int bits_at_return = 0;
  int bits_at_loss = 0;
  int packets_at_loss = 0;

  initial begin
    void'($value$plusargs("vdd=%f", vdd_nominal));
    void'($value$plusargs("vddl=%f", vddl_nominal));
    void'($value$plusargs("vbias=%f", vbias_nominal));
    vdd   = vdd_nominal;
    vddl  = vddl_nominal;
    vbias = vbias_nominal;

    // reset, then no wake before vref_ok
    #100.1 rst_n = 1'b1;
    #1000;
    if (ready !== 1'b0) fail("ready is high before the first wake");

    // first wake, then sleep with no data
    vref_ok = 1'b1;
    wait_ready("first wake");
    wait_pd("idle after the first wake");

    // burst woken by data
    send(16, "first burst");
    wait_pd("idle after the first burst");

    // data again as soon as pd rises, before ready has fallen
    send(8, "second burst");
    @(posedge pd);
    valid <= 1'b1;
    send(8, "third burst, woken at once");
    wait_pd("idle after the third burst");

    // brown-out in mid-burst
    // vdd dips to 2.6 V for 1 us while valid stays high, and the burst must
    // stop and then resume once ready is back
    fork
      send(40, "burst across a brown-out");
      begin
        wait_ready("before the brown-out");
        #(10 * BIT_NS + 23.0);
        bits_before_dip = bits_taken;
        ramp_vdd(2.6, 200.0);
        #1000;
        if (ready !== 1'b0) fail("ready stays high through the brown-out");
        ramp_vdd(vdd_nominal, 200.0);
        wait_ready("after the brown-out");
        bits_at_return = bits_taken;
      end
    join
    if (bits_before_dip == 0 || bits_taken == bits_at_return)
      fail($sformatf("the burst does not span the brown-out (%0d bits before it, %0d after)",
                     bits_before_dip, bits_taken - bits_at_return));
    wait_pd("idle after the brown-out");

    // vref_ok lost in mid-burst
    // pd must rise within four clocks while valid stays high, and at most the
    // packet of the frame in flight may follow
    fork
      send(40, "burst across a loss of vref_ok");
      begin
        wait_ready("before the loss of vref_ok");
        #(10 * BIT_NS + 41.0);
        bits_at_loss = bits_taken;
        packets_at_loss = packets;
        vref_ok = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        if (pd !== 1'b1) fail("pd is still low four clocks after vref_ok fell");
        #2000;
        if (packets > packets_at_loss + 1)
          fail($sformatf("%0d packets after vref_ok fell", packets - packets_at_loss));
        if (bits_taken > bits_at_loss + 1) fail($sformatf("%0d bits taken after vref_ok fell", bits_taken - bits_at_loss));
        vref_ok = 1'b1;
        wait_ready("after vref_ok returns");
        bits_at_return = bits_taken;
      end
    join
    if (bits_at_loss == 0 || bits_taken == bits_at_return)
      fail($sformatf("the burst does not span the loss of vref_ok (%0d bits before it, %0d after)",
                     bits_at_loss, bits_taken - bits_at_return));
    wait_pd("idle after the loss of vref_ok");

    // new data while vref_ok is low
    vref_ok = 1'b0;
    #500;
    fork
      send(8, "burst held until vref_ok returns");
      begin
        #2000;
        if (pd !== 1'b1) fail("pd is released while vref_ok is low");
        if (ready !== 1'b0) fail("ready is high while vref_ok is low");
        bits_at_loss = bits_taken;
        vref_ok = 1'b1;
      end
    join
    if (bits_taken < bits_at_loss + 8) fail("the held burst is not sent once vref_ok returns");
    wait_pd("idle after the held burst");
    #200;

    judge_frames();
    if (bits_taken < 120) fail($sformatf("only %0d bits were sent", bits_taken));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
