// Self-checking bench of kl_phases against a behavioural reference model.
`timescale 1ns/1ps

module kl_phases_tb;

  // DELAYS OF THE TIMED CELLS
  localparam real BUF1_R = 0.110, BUF1_F = 0.108;
  localparam real BUF2_R = 0.108, BUF2_F = 0.110;
  localparam real INV2_R = 0.052, INV2_F = 0.051;
  localparam real NOR_R = 0.358, NOR_F = 0.185;
  localparam real OR_R = 0.154, OR_F = 0.201;
  localparam real BUF16_R = 0.453, BUF16_F = 0.396;
  localparam real INV16_R = 0.416, INV16_F = 0.352;
  localparam real BUF8_R = 0.451, BUF8_F = 0.396;
  localparam real INV8_R = 0.412, INV8_F = 0.349;
  localparam real DELAY_R = 0.400, DELAY_F = 0.416;

  localparam real PERIOD = 500.0;
  localparam real STROBE = 0.05;
  localparam real LEAST_GAP = 2.0;
  localparam real LEAST_LEAD = 0.3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic p1, p1n, p1e, p1en, p2, p2n, p2e, p2en, rst, rstn;
  integer failures = 0;

  kl_phases dut (.*);

  // REFERENCE MODEL
  logic ref_true, ref_false, ref_start1, ref_start2, ref_late1, ref_late2;
  logic ref_lead1, ref_lead2, ref_feedback1, ref_feedback2;
  logic ref_p1, ref_p1n, ref_p1e, ref_p1en, ref_p2, ref_p2n, ref_p2e, ref_p2en;
  logic ref_sync_clock, ref_sync1, ref_sync2, ref_rst, ref_rstn;

  assign #(BUF2_R, BUF2_F) ref_true = clk;
  assign #(INV2_R, INV2_F) ref_false = ~clk;
  assign #(NOR_R, NOR_F) ref_start1 = ~(ref_false | ref_feedback2);
  assign #(NOR_R, NOR_F) ref_start2 = ~(ref_true | ref_feedback1);
  assign #(BUF16_R, BUF16_F) ref_p1e = ref_start1;
  assign #(INV16_R, INV16_F) ref_p1en = ~ref_start1;
  assign #(BUF16_R, BUF16_F) ref_p2e = ref_start2;
  assign #(INV16_R, INV16_F) ref_p2en = ~ref_start2;
  assign #(2 * DELAY_R, 2 * DELAY_F) ref_lead1 = ref_start1;
  assign #(2 * DELAY_R, 2 * DELAY_F) ref_lead2 = ref_start2;
  assign #(OR_R, OR_F) ref_late1 = ref_start1 | ref_lead1;
  assign #(OR_R, OR_F) ref_late2 = ref_start2 | ref_lead2;
  assign #(BUF16_R, BUF16_F) ref_p1 = ref_late1;
  assign #(INV16_R, INV16_F) ref_p1n = ~ref_late1;
  assign #(BUF16_R, BUF16_F) ref_p2 = ref_late2;
  assign #(INV16_R, INV16_F) ref_p2n = ~ref_late2;
  assign #(8 * DELAY_R, 8 * DELAY_F) ref_feedback1 = ref_p1;
  assign #(8 * DELAY_R, 8 * DELAY_F) ref_feedback2 = ref_p2;

  assign #(BUF1_R, BUF1_F) ref_sync_clock = ref_late2;

  always_ff @(posedge ref_sync_clock or negedge rst_n)
    if (!rst_n) {ref_sync2, ref_sync1} <= 2'b00;
    else {ref_sync2, ref_sync1} <= {ref_sync1, 1'b1};

  assign #(BUF8_R, BUF8_F) ref_rstn = ref_sync2;
  assign #(INV8_R, INV8_F) ref_rst = ~ref_sync2;

  // CLOCK
  // Whole periods at 50%, then at both ends of the 45 to 55% duty that CLK may have.
  real high_time = PERIOD / 2;

  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #(high_time);
      clk = 1'b0;
      #(PERIOD - high_time);
    end
  end

  // RESET
  initial begin
    rst_n = 1'b0;
    #2100 rst_n = 1'b1;
    #8000 high_time = 0.45 * PERIOD;
    #5000 high_time = 0.55 * PERIOD;
    #5000 rst_n = 1'b0;
    #2300 rst_n = 1'b1;
    #5000 high_time = PERIOD / 2;
    #3000;
    report();
  end

  // COMPARISON WITH THE REFERENCE
  // Outputs are strobed between events, and every strobe after the start must agree.
  initial begin
    #20;
    forever begin
      #(STROBE);
      if ({p1, p1n, p1e, p1en, p2, p2n, p2e, p2en, rst, rstn} !==
          {ref_p1, ref_p1n, ref_p1e, ref_p1en, ref_p2, ref_p2n, ref_p2e, ref_p2en, ref_rst, ref_rstn}) begin
        if (failures < 10) $display("mismatch at %0.3f ns", $realtime);
        failures++;
      end
      if (p1 === 1'b1 && p2 === 1'b1) begin
        if (failures < 10) $display("P1 and P2 both high at %0.3f ns", $realtime);
        failures++;
      end
    end
  end

  // NON-OVERLAP AND EARLY LEAD
  real p1_fell = -1.0, p2_fell = -1.0, p1e_fell = -1.0, p2e_fell = -1.0;
  integer gaps = 0, leads = 0;

  always @(negedge p1) begin
    p1_fell = $realtime;
    if (p1e_fell < 0 || p1_fell - p1e_fell < LEAST_LEAD) lead_fault("P1");
    leads++;
  end
  always @(negedge p2) begin
    p2_fell = $realtime;
    if (p2e_fell < 0 || p2_fell - p2e_fell < LEAST_LEAD) lead_fault("P2");
    leads++;
  end
  always @(negedge p1e) p1e_fell = $realtime;
  always @(negedge p2e) p2e_fell = $realtime;
  always @(posedge p1) if (p2_fell >= 0) begin
    if ($realtime - p2_fell < LEAST_GAP) gap_fault("P1");
    gaps++;
  end
  always @(posedge p2) if (p1_fell >= 0) begin
    if ($realtime - p1_fell < LEAST_GAP) gap_fault("P2");
    gaps++;
  end

  task automatic lead_fault(input string phase);
    $display("%s falls %0.3f ns after its early phase at %0.3f ns", phase,
             $realtime - (phase == "P1" ? p1e_fell : p2e_fell), $realtime);
    failures++;
  endtask

  task automatic gap_fault(input string phase);
    $display("%s rises %0.3f ns after the other phase fell", phase,
             $realtime - (phase == "P1" ? p2_fell : p1_fell));
    failures++;
  endtask

  // FIRST PHASE AFTER RELEASE
  logic waiting = 1'b0;
  integer releases = 0;

  always @(negedge rst) begin
    waiting = 1'b1;
    releases++;
  end
  always @(posedge p1) waiting = 1'b0;
  always @(posedge p2) if (waiting) begin
    $display("P2 rose first after the release at %0.3f ns", $realtime);
    failures++;
    waiting = 1'b0;
  end

  task automatic report();
    if (releases != 2) begin
      $display("rst fell %0d times, expected 2", releases);
      failures++;
    end
    if (gaps < 100 || leads < 100) begin
      $display("only %0d gaps and %0d leads were seen", gaps, leads);
      failures++;
    end
    $display("failures = %0d", failures);
    $display("edges_checked = %0d", gaps + leads);
    $finish;
  endtask

endmodule
