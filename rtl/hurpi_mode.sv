module hurpi_mode (
  input  logic en,
  input  logic tx_en,
  input  logic grx,
  input  logic tx_permit,
  input  logic rx_permit,
  input  logic ground_permit,
  input  logic charge_permit,
  input  logic gate_done,
  input  logic strong_done,
  output logic tx_isolate,
  output logic rx_isolate,
  output logic tx_ready,
  output logic island_ground,
  output logic gate_strong,
  output logic voff_strong
);

  // the release delays and string timers are res_high_po and mim permits in the driver, so they stay
  // outside as inputs and no path through this logic loops back on itself

  // isolate requests
  assign tx_isolate = ~(en & tx_en & tx_permit);
  assign rx_isolate = ~(en & ~tx_en & rx_permit);

  // cross-coupled release
  assign tx_ready = grx & ~island_ground;

  // island sequence
  assign island_ground = ground_permit & ~(en & tx_en & charge_permit);

  // strong gate divider and v_off string
  assign gate_strong = tx_isolate & ~gate_done;
  assign voff_strong = ~(island_ground | strong_done);

endmodule
