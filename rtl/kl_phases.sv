// Two-phase non-overlapping clock generator with early phases and a synchronised reset for the kimladder switches.
module kl_phases (
  input  logic clk,
  input  logic rst_n,
  output logic p1,
  output logic p1n,
  output logic p1e,
  output logic p1en,
  output logic p2,
  output logic p2n,
  output logic p2e,
  output logic p2en,
  output logic rst,
  output logic rstn
);

  logic clock_true, clock_false;
  logic start1, start2;
  logic lead1, lead2;
  logic late1, late2;
  logic feedback1, feedback2;
  logic sync_clock, sync1, sync2;

  // CLOCK INPUT
  sg13g2_buf_2 u_clock_true (.A(clk), .X(clock_true));
  sg13g2_inv_2 u_clock_false (.A(clk), .Y(clock_false));

  // NON-OVERLAP LATCH
  // Each NOR waits for the other phase's late line, delayed by its gap chain, so the gap is
  // counted from the line that drives the switch gates.
  sg13g2_nor2_1 u_start1 (.A(clock_false), .B(feedback2), .Y(start1));
  sg13g2_nor2_1 u_start2 (.A(clock_true), .B(feedback1), .Y(start2));

  // EARLY PHASES
  sg13g2_buf_16 u_p1e (.A(start1), .X(p1e));
  sg13g2_inv_16 u_p1en (.A(start1), .Y(p1en));
  sg13g2_buf_16 u_p2e (.A(start2), .X(p2e));
  sg13g2_inv_16 u_p2en (.A(start2), .Y(p2en));

  // LATE PHASES
  // A late line rises with its early line and falls one lead chain after it.
  kl_delay #(.STAGES(2)) u_lead1 (.a(start1), .x(lead1));
  kl_delay #(.STAGES(2)) u_lead2 (.a(start2), .x(lead2));
  sg13g2_or2_2 u_late1 (.A(start1), .B(lead1), .X(late1));
  sg13g2_or2_2 u_late2 (.A(start2), .B(lead2), .X(late2));
  sg13g2_buf_16 u_p1 (.A(late1), .X(p1));
  sg13g2_inv_16 u_p1n (.A(late1), .Y(p1n));
  sg13g2_buf_16 u_p2 (.A(late2), .X(p2));
  sg13g2_inv_16 u_p2n (.A(late2), .Y(p2n));

  // GAP CHAINS
  // Eight delay cells give 2 ns at the fast Liberty corner, the non-overlap that the switches need.
  kl_delay #(.STAGES(8)) u_gap1 (.a(p1), .x(feedback1));
  kl_delay #(.STAGES(8)) u_gap2 (.a(p2), .x(feedback2));

  // RESET SYNCHRONISER
  // Both flops capture as P2 rises, so rst falls while P2 is high and P1 is the first phase
  // after the release. Their clock has its own buffer, so the clock tree builder leaves the
  // P2 line and its gap chain alone.
  sg13g2_buf_1 u_sync_clock (.A(late2), .X(sync_clock));

  always_ff @(posedge sync_clock or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // RESET DRIVE
  sg13g2_buf_8 u_rstn (.A(sync2), .X(rstn));
  sg13g2_inv_8 u_rst (.A(sync2), .Y(rst));

endmodule

// Chain of kit delay cells that synthesis and the resizer must keep.
module kl_delay #(
  parameter int STAGES = 2
) (
  input  logic a,
  output logic x
);

  logic [STAGES:0] node;

  assign node[0] = a;
  for (genvar i = 0; i < STAGES; i++) begin : g_stage
    (* keep *) sg13g2_dlygate4sd3_1 u_cell (.A(node[i]), .X(node[i + 1]));
  end
  assign x = node[STAGES];

endmodule
