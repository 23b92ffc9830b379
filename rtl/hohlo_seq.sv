// HOHLO wake-up sequencer

`timescale 1ns/1ps

module hohlo_seq #(
  parameter int VCO_DELAY   = 1,  // CLK32 cycles from BIAS_EN to VCO_EN
  parameter int RESET_HOLD  = 2,  // CLK32 cycles of DIV_RST
  parameter int READY_DELAY = 1   // CLK32 cycles from DIV_RST low to LO_READY
) (
  input  logic PD,
  input  logic CLK32,
  output logic BIAS_EN,
  output logic VCO_EN,
  output logic DIV_RST,
  output logic LO_READY
);

  localparam int LAST  = VCO_DELAY + RESET_HOLD + READY_DELAY;
  localparam int WIDTH = $clog2(LAST + 1);

  logic clock_low;
  logic clock_armed;
  logic clock_gated;
  logic clear_n;
  logic [1:0] release_sync;
  logic run_n;
  logic [WIDTH-1:0] cycles;
  logic [WIDTH-1:0] cycles_next;
  logic ready;

  // Gate CLK32 at the root
  // In power-down CLK32 reaches only the NOR input, so the gate burns no clock
  // power of its own. The latch arms only during a whole low phase of CLK32
  // after PD falls, so the first gated edge is always a full one whatever the
  // phase of PD. PD also stops the gated clock directly, so it never pulses
  // while PD rises.
`ifdef SYNTHESIS
  // Instantiate both clock gates as kit cells, because logic optimization
  // would fan CLK32 out to a second cell. The latch is a reset latch cell,
  // because a latch process would become a plain latch whose data and gate
  // both move with PD and race on release.
  sky130_fd_sc_hd__nor2_1 clock_stop (.A(CLK32), .B(PD), .Y(clock_low));
  \$_DLATCH_PN0_ arm_latch (.E(clock_low), .R(~PD), .D(1'b1), .Q(clock_armed));
  sky130_fd_sc_hd__nor3b_1 clock_pass (.A(clock_low), .B(PD), .C_N(clock_armed), .Y(clock_gated));
`else
  assign clock_low = ~(CLK32 | PD);

  always_latch
    if (PD) clock_armed = 1'b0;
    else if (clock_low) clock_armed = 1'b1;

  // Evaluate the gate as one process, so that simulation shows no zero-delay
  // pulse when the latch arms in the same time step as clock_low rises.
  always_comb clock_gated = clock_armed & ~(clock_low | PD);
`endif

  // Synchronize the release of PD
  // Derive the reset in always_comb, which runs once at time zero after the
  // flops wait for their edges, so that simulation also clears them when PD
  // is already high at time zero.
  always_comb clear_n = ~PD;

  always_ff @(posedge clock_gated or negedge clear_n)
    if (!clear_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};

  assign BIAS_EN = release_sync[1];

  // Hold the state flops in reset until the synchronizer releases them
  always_comb run_n = release_sync[1] & clear_n;

  // Count cycles after the release and step the enables
  assign cycles_next = (cycles == WIDTH'(LAST)) ? cycles : cycles + 1'b1;

  always_ff @(posedge clock_gated or negedge run_n)
    if (!run_n) begin
      cycles   <= '0;
      VCO_EN   <= 1'b0;
      DIV_RST  <= 1'b0;
      ready    <= 1'b0;
    end else begin
      cycles   <= cycles_next;
      VCO_EN   <= cycles_next >= WIDTH'(VCO_DELAY);
      DIV_RST  <= cycles_next >= WIDTH'(VCO_DELAY) && cycles_next < WIDTH'(VCO_DELAY + RESET_HOLD);
      ready    <= cycles_next == WIDTH'(LAST);
    end

  // Raise LO_READY only with VCO_EN
  // Flops that power up with PD low can hold ready without VCO_EN until the
  // first gated edge, or for as long as CLK32 is absent, so the gate keeps
  // LO_READY low in that state.
  assign LO_READY = ready & VCO_EN;

endmodule
