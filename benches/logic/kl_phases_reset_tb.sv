// Reset test of kl_phases on the kit's cell models, counting unknown outputs.
`timescale 1ns/1ps

module kl_phases_reset_tb;

  localparam real PERIOD = 500.0;
  localparam real SETTLE = 20.0;
  localparam real STROBE = 0.5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic p1, p1n, p1e, p1en, p2, p2n, p2e, p2en, rst, rstn;
  integer unknown = 0;
  integer strobes = 0;

  kl_phases dut (.*);

  // CLOCK AND RESET
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #2100 rst_n = 1'b1;
    #3000 rst_n = 1'b0;
    #1300 rst_n = 1'b1;
    #3000;
    if (strobes < 1000) begin
      $display("only %0d strobes were taken", strobes);
      unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // UNKNOWN OUTPUTS
  // From SETTLE after power-up, in reset and after it, every output must be 0 or 1.
  initial begin
    #(SETTLE);
    forever begin
      #(STROBE);
      strobes++;
      if ((^{p1, p1n, p1e, p1en, p2, p2n, p2e, p2en, rst, rstn}) === 1'bx) begin
        if (unknown < 10)
          $display("unknown output at %0.1f ns: %b", $realtime, {p1, p1n, p1e, p1en, p2, p2n, p2e, p2en, rst, rstn});
        unknown++;
      end
    end
  end

endmodule
