`timescale 1ns / 100fs

// every event falls on a whole picosecond, so checks sampled half a picosecond later see the settled logic
`define SAMPLE #0.0005
`define SETTLE 3500
`ifndef FAILURES_SHOWN
`define FAILURES_SHOWN 10
`endif
`define RESET_SUM(name) \
  checks += name.harness.checks; \
  failures += name.harness.failures; \
  reset_checks += name.harness.unknown_checks; \
  unknown_outputs += name.harness.unknowns;

// delays in ns, of the order of the schematic driver's: 40 ns gate networks, permits of three of their time
// constants, a tx permit two and a half times longer, the string timers and the permits' fall at tt
module hurpi_mode_harness #(
  parameter real GATE_RISE = 40,
  parameter real GATE_FALL = 40,
  parameter real RELEASE = 120,
  parameter real TX_RELEASE = 300,
  parameter real GATE_TIMER = 1060,
  parameter real STRONG_TIMER = 1930,
  parameter real PERMIT_FALL = 4,
  parameter real STRONG_FALL = 7
) (
  input logic en,
  input logic tx_en,
  input logic armed
);

  logic tx_isolate, rx_isolate, tx_ready, island_ground, gate_strong, voff_strong;
  logic gtx, grx, tx_permit, rx_permit, ground_permit, charge_permit, gate_done, strong_done;

  int checks = 0;
  int failures = 0;
  int unknown_checks = 0;
  int unknowns = 0;
  int tx_releases = 0;
  int rx_releases = 0;
  int island_moves = 0;

  realtime gtx_fell, gtx_up_since, grx_fell, grx_up_since, tx_rose, tx_fell;
  realtime island_rose, island_fell, island_up_since, island_down_since;

  hurpi_mode dut (
    .en(en),
    .tx_en(tx_en),
    .grx(grx),
    .tx_permit(tx_permit),
    .rx_permit(rx_permit),
    .ground_permit(ground_permit),
    .charge_permit(charge_permit),
    .gate_done(gate_done),
    .strong_done(strong_done),
    .tx_isolate(tx_isolate),
    .rx_isolate(rx_isolate),
    .tx_ready(tx_ready),
    .island_ground(island_ground),
    .gate_strong(gate_strong),
    .voff_strong(voff_strong)
  );

  // gate networks, sensed where the driver's inverters switch
  assign #(GATE_RISE, GATE_FALL) gtx = tx_isolate;
  assign #(GATE_RISE, GATE_FALL) grx = rx_isolate;

  // permits rise a delay after their input and fall a few ns after it, as the mim discharges
  assign #(RELEASE, PERMIT_FALL) ground_permit = gtx;
  assign #(RELEASE, PERMIT_FALL) charge_permit = grx;
  assign #(TX_RELEASE, PERMIT_FALL) tx_permit = tx_ready;
  assign #(RELEASE, PERMIT_FALL) rx_permit = island_ground;
  assign #(GATE_TIMER, PERMIT_FALL) gate_done = tx_isolate;
  assign #(STRONG_TIMER, STRONG_FALL) strong_done = ~tx_isolate;

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= `FAILURES_SHOWN) $display("fail at %0.3f ns in %m: %s", $realtime, what);
    end
  endtask

  task automatic expect_known(input logic value, input string what);
    unknown_checks++;
    if (!known(value)) begin
      unknowns++;
      if (unknowns <= 10) $display("unknown at %0.3f ns in %m: %s", $realtime, what);
    end
  endtask

  // a permit outlives its input by its fall, as in the transistor driver, so a level that returns within
  // that time finds the permit still up. such a phase is merged into the phases around it, because the gates
  // and islands recover from it within the time of an ordinary mode change
  function automatic bit brief(input realtime since);
    return $realtime - since <= PERMIT_FALL + 0.001;
  endfunction

  // a level up for at least the time given, breaks merged, with a picosecond of rounding
  function automatic bit held(input logic level, input realtime fell, input realtime up_since,
                              input realtime time_needed);
    return (level === 1'b1 || (level === 1'b0 && brief(fell))) && $realtime - up_since >= time_needed - 0.001;
  endfunction

  always @(gtx) begin
    if (gtx === 1'b1 && !brief(gtx_fell)) gtx_up_since = $realtime;
    if (gtx === 1'b0) gtx_fell = $realtime;
  end
  always @(grx) begin
    if (grx === 1'b1 && !brief(grx_fell)) grx_up_since = $realtime;
    if (grx === 1'b0) grx_fell = $realtime;
  end
  always @(tx_isolate) begin
    if (tx_isolate === 1'b1) tx_rose = $realtime;
    if (tx_isolate === 1'b0) tx_fell = $realtime;
  end
  always @(island_ground) begin
    if (island_ground === 1'b1) begin
      if (!brief(island_fell)) island_up_since = $realtime;
      island_rose = $realtime;
    end
    if (island_ground === 1'b0) begin
      if (!brief(island_rose)) island_down_since = $realtime;
      island_fell = $realtime;
    end
  end

  // known inputs give known outputs, and en low gives known isolate requests whatever the permits are
  always @(en, tx_en, grx, tx_permit, rx_permit, ground_permit, charge_permit, gate_done, strong_done,
           tx_isolate, rx_isolate, tx_ready, island_ground, gate_strong, voff_strong, armed) begin
    `SAMPLE;
    if (en === 1'b0 || armed) begin
      expect_known(tx_isolate, "tx_isolate");
      expect_known(rx_isolate, "rx_isolate");
    end
    if (armed || (known(en) && known(tx_en) && known(grx) && known(tx_permit) && known(rx_permit)
                  && known(ground_permit) && known(charge_permit) && known(gate_done)
                  && known(strong_done))) begin
      expect_known(tx_ready, "tx_ready");
      expect_known(island_ground, "island_ground");
      expect_known(gate_strong, "gate_strong");
      expect_known(voff_strong, "voff_strong");
    end
  end

  // isolate passes at once, one arm always isolates
  always @(en, tx_en, tx_isolate, rx_isolate, gtx, grx) begin
    `SAMPLE;
    if (armed) begin
      check(!(en && tx_en) -> tx_isolate === 1'b1, "tx arm not isolated at once");
      check(!(en && !tx_en) -> rx_isolate === 1'b1, "rx arm not isolated at once");
      check((tx_isolate === 1'b1 && gtx === 1'b1) || (rx_isolate === 1'b1 && grx === 1'b1),
            "both arms released");
    end
  end

  // release order
  always @(negedge tx_isolate) begin
    `SAMPLE;
    if (armed && tx_isolate === 1'b0) begin
      tx_releases++;
      check(held(grx, grx_fell, grx_up_since, TX_RELEASE),
            "tx released before the rx gates were up for the tx permit");
      check(held(~island_ground, island_rose, island_down_since, TX_RELEASE),
            "tx released before the islands were released for the tx permit");
    end
  end

  always @(negedge rx_isolate) begin
    `SAMPLE;
    if (armed && rx_isolate === 1'b0) begin
      rx_releases++;
      check(held(gtx, gtx_fell, gtx_up_since, 2 * RELEASE),
            "rx released before the tx gates were up for two permits");
      check(held(island_ground, island_fell, island_up_since, RELEASE),
            "rx released before the islands were grounded for a permit");
    end
  end

  // island sequence
  always @(island_ground) begin
    `SAMPLE;
    if (armed && known(island_ground)) begin
      island_moves++;
      if (island_ground)
        check(held(gtx, gtx_fell, gtx_up_since, RELEASE),
              "islands grounded before the tx gates were up for a permit");
      else
        check(((en === 1'b1 && tx_en === 1'b1) || brief(island_rose))
              && held(grx, grx_fell, grx_up_since, RELEASE),
              "islands released outside transmit or before the rx gates were up for a permit");
    end
  end

  // the gate divider runs for a gate timer after each tx isolate, and the v_off string from the island
  // release until a strong timer after the tx release. a timer whose input returned within its fall may
  // still be up, so a window that follows so short a phase need not open
  always @(tx_isolate, island_ground, gate_done, strong_done, gate_strong, voff_strong, armed) begin
    `SAMPLE;
    if (armed) begin
      if (tx_isolate === 1'b0 || $realtime - tx_rose >= GATE_TIMER - 0.001)
        check(gate_strong === 1'b0, "gate divider strong with the tx arm released or after its timer");
      else if (tx_rose - tx_fell > PERMIT_FALL + 0.001)
        check(gate_strong === 1'b1, "gate divider not strong within its timer after a tx isolate");

      if (island_ground === 1'b1)
        check(voff_strong === 1'b0, "v_off string strong with the islands grounded");
      else if (tx_isolate === 1'b0 && $realtime - tx_fell >= STRONG_TIMER - 0.001)
        check(voff_strong === 1'b0, "v_off string strong after its timer");
      else if (tx_isolate === 1'b1 ? $realtime - tx_rose > STRONG_FALL + 0.001
                                   : tx_fell - tx_rose > STRONG_FALL + 0.001)
        check(voff_strong === 1'b1, "v_off string not strong with the islands released");
    end
  end

  // settled mode against the pin table
  task automatic check_mode(input logic [1:0] pins);
    logic transmit, receive;
    transmit = pins == 2'b11;
    receive = pins == 2'b10;
    check(tx_isolate === !transmit && gtx === !transmit, $sformatf("tx arm in mode %b", pins));
    check(rx_isolate === !receive && grx === !receive, $sformatf("rx arm in mode %b", pins));
    check(island_ground === !transmit, $sformatf("islands in mode %b", pins));
    check(tx_ready === transmit, $sformatf("tx_ready in mode %b", pins));
    check(gate_strong === 1'b0 && voff_strong === 1'b0, $sformatf("strong strings in mode %b", pins));
  endtask

  task automatic check_outputs_known();
    expect_known(tx_isolate, "tx_isolate after reset");
    expect_known(rx_isolate, "rx_isolate after reset");
    expect_known(tx_ready, "tx_ready after reset");
    expect_known(island_ground, "island_ground after reset");
    expect_known(gate_strong, "gate_strong after reset");
    expect_known(voff_strong, "voff_strong after reset");
  endtask

  task automatic clear_events();
    tx_releases = 0;
    rx_releases = 0;
    island_moves = 0;
  endtask

  task automatic check_events(input bit tx_may_release, input bit rx_may_release, input bit islands_may_move,
                              input string what);
    check(tx_may_release || tx_releases == 0, {"tx released by ", what});
    check(rx_may_release || rx_releases == 0, {"rx released by ", what});
    check(islands_may_move || island_moves == 0, {"islands moved by ", what});
  endtask

endmodule

// pins unknown from power-up, then driven, the later pin one settling time after the other
module hurpi_mode_reset #(
  parameter logic [1:0] PINS = 2'b00,
  parameter bit EN_LATER = 1'b0,
  parameter bit TX_EN_LATER = 1'b0
);

  logic en = 1'bx;
  logic tx_en = 1'bx;
  logic armed = 1'b0;

  hurpi_mode_harness harness (.en(en), .tx_en(tx_en), .armed(armed));

  initial begin
    #(`SETTLE);
    if (!EN_LATER) en = PINS[1];
    if (!TX_EN_LATER) tx_en = PINS[0];

    // with en low the outputs must settle whatever tx_en is
    #(`SETTLE);
    if (en === 1'b0) harness.check_outputs_known();

    en = PINS[1];
    tx_en = PINS[0];
    #(`SETTLE);
    harness.check_outputs_known();
    armed = 1'b1;
    harness.check_mode(PINS);
  end

endmodule

module hurpi_mode_tb;

  localparam int RANDOM_STEPS = 3000;
  localparam logic [1:0] TRANSMIT = 2'b11, RECEIVE = 2'b10;

  logic en = 1'bx;
  logic tx_en = 1'bx;
  logic armed = 1'b0;
  int seed = 20261224;

  // delays of the order of the schematic's, and gates slower than their permits with a fast release, its
  // timers and permit falls the longest of the slow corners
  hurpi_mode_harness nominal (.en(en), .tx_en(tx_en), .armed(armed));
  hurpi_mode_harness #(.GATE_RISE(150), .GATE_FALL(10), .RELEASE(50), .TX_RELEASE(50), .GATE_TIMER(1400),
                       .STRONG_TIMER(2530), .PERMIT_FALL(6.5), .STRONG_FALL(11))
    slow_gates (.en(en), .tx_en(tx_en), .armed(armed));

  hurpi_mode_reset #(.PINS(2'b00)) reset_isolate_low ();
  hurpi_mode_reset #(.PINS(2'b01)) reset_isolate_high ();
  hurpi_mode_reset #(.PINS(2'b10)) reset_receive ();
  hurpi_mode_reset #(.PINS(2'b11)) reset_transmit ();
  hurpi_mode_reset #(.PINS(2'b01), .TX_EN_LATER(1'b1)) reset_en_low_first ();
  hurpi_mode_reset #(.PINS(2'b11), .TX_EN_LATER(1'b1)) reset_en_high_first ();
  hurpi_mode_reset #(.PINS(2'b10), .EN_LATER(1'b1)) reset_tx_en_low_first ();
  hurpi_mode_reset #(.PINS(2'b11), .EN_LATER(1'b1)) reset_tx_en_high_first ();

  // pins that change together change in one assignment, so the logic never sees a state between them
  task automatic drive(input logic [1:0] pins, input bit en_first, input realtime spacing);
    if (spacing == 0)
      {en, tx_en} = pins;
    else if (en_first) begin
      en = pins[1];
      #(spacing) tx_en = pins[0];
    end else begin
      tx_en = pins[0];
      #(spacing) en = pins[1];
    end
  endtask

  task automatic settle(input logic [1:0] pins);
    #(`SETTLE);
    nominal.check_mode(pins);
    slow_gates.check_mode(pins);
  endtask

  // within a glitch shorter than every release delay only a permit already held can release an arm,
  // and in isolate the islands are grounded and the rx permit is held
  task automatic check_glitch(input logic [1:0] start, input logic [1:0] glitch, input string what);
    bit isolate, tx_may_release, rx_may_release, islands_may_move;
    isolate = start[1] == 1'b0;
    tx_may_release = start == TRANSMIT;
    rx_may_release = start == RECEIVE || (isolate && glitch == RECEIVE);
    islands_may_move = isolate && glitch == TRANSMIT;
    nominal.check_events(tx_may_release, rx_may_release, islands_may_move, what);
    slow_gates.check_events(tx_may_release, rx_may_release, islands_may_move, what);
  endtask

  // ns between the two pins' changes, from simultaneous to settled
  function automatic real gap(input int index);
    case (index)
      0: return 0;
      1: return 0.1;
      2: return 2;
      3: return 10;
      4: return 25;
      5: return 45;
      6: return 80;
      7: return 150;
      8: return 400;
      default: return 1000;
    endcase
  endfunction

  // ns, shorter than every release delay
  function automatic real glitch_length(input int index);
    case (index)
      0: return 0.1;
      1: return 2;
      2: return 10;
      3: return 25;
      default: return 45;
    endcase
  endfunction

  function automatic real uniform();
    return ($random(seed) & 32'h7fffffff) / 2.0 ** 31;
  endfunction

  initial begin
    logic [1:0] pins;
    realtime wait_ns;

    #(`SETTLE);
    drive(2'b00, 1'b1, 0);
    #(`SETTLE);
    armed = 1'b1;

    // every mode change, both pin orders, gaps from simultaneous to settled
    for (int start = 0; start < 4; start++)
      for (int target = 0; target < 4; target++)
        for (int order = 0; order < 2; order++)
          for (int g = 0; g < 10; g++)
            if (target != start && !(order == 1 && g == 0)) begin
              drive(start[1:0], 1'b1, 0);
              settle(start[1:0]);
              drive(target[1:0], order == 0, gap(g));
              settle(target[1:0]);
            end

    // glitches shorter than every release delay, into each other pin state and back
    for (int start = 0; start < 4; start++)
      for (int glitch = 0; glitch < 4; glitch++)
        for (int g = 0; g < 5; g++)
          if (glitch != start) begin
            drive(start[1:0], 1'b1, 0);
            settle(start[1:0]);
            nominal.clear_events();
            slow_gates.clear_events();
            drive(glitch[1:0], 1'b1, 0);
            #(glitch_length(g));
            drive(start[1:0], 1'b1, 0);
            settle(start[1:0]);
            check_glitch(start[1:0], glitch[1:0], $sformatf("a %0.1f ns glitch from %b to %b", glitch_length(g),
                                                            start[1:0], glitch[1:0]));
          end

    // every mode change called off after 0.4 ns to 700 ns in 1 ns steps, so that the pins return within
    // the fall of each permit that the change let go
    for (int start = 0; start < 4; start++)
      for (int target = 0; target < 4; target++)
        if (target != start) begin
          drive(start[1:0], 1'b1, 0);
          settle(start[1:0]);
          for (int step = 0; step < 700; step++) begin
            drive(target[1:0], 1'b1, 0);
            #(step + 0.4);
            drive(start[1:0], 1'b1, 0);
            settle(start[1:0]);
          end
        end

    // seeded random walk, gaps spread evenly in log from 0.1 ns to 10 us
    pins = {en, tx_en};
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      int change;
      change = 1 + $unsigned($random(seed)) % 3;
      pins = pins ^ change[1:0];
      drive(pins, uniform() < 0.5, 0);
      wait_ns = $rtoi(100.0 * 10.0 ** (5 * uniform())) / 1000.0;
      if (wait_ns >= `SETTLE) begin
        settle(pins);
        #(wait_ns - `SETTLE);
      end else
        #(wait_ns);
    end
    settle(pins);

    report();
    $finish;
  end

  task automatic report();
    int checks, failures, reset_checks, unknown_outputs;
    checks = nominal.checks + slow_gates.checks;
    failures = nominal.failures + slow_gates.failures;
    reset_checks = nominal.unknown_checks + slow_gates.unknown_checks;
    unknown_outputs = nominal.unknowns + slow_gates.unknowns;
    `RESET_SUM(reset_isolate_low)
    `RESET_SUM(reset_isolate_high)
    `RESET_SUM(reset_receive)
    `RESET_SUM(reset_transmit)
    `RESET_SUM(reset_en_low_first)
    `RESET_SUM(reset_en_high_first)
    `RESET_SUM(reset_tx_en_low_first)
    `RESET_SUM(reset_tx_en_high_first)
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

endmodule
