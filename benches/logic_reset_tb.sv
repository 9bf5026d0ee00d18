// ---------------------------------------------------------------------------
// logic_reset_tb.sv : unknown outputs of the search logic around reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD      = 20.0;
  localparam real STOPPED     = 1000.0;
  localparam real RELEASE     = 1107.0;
  localparam real HELD        = 3013.0;
  localparam real REHELD      = 3151.0;
  localparam real INTERRUPT   = 4000.3;
  localparam real RESUME      = 4111.0;
  localparam real END         = 6200.0;
  localparam real GRID        = 1.0;
  localparam int  OUTPUT_BITS = 8;

  // reset held from time zero, clock stopped low
  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       load    = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       comp_en;
  logic       done;
  logic       comp;
  logic       running = 1'b0;

  int unsigned samples  = 0;
  int unsigned unknown  = 0;
  int unsigned searches = 0;

  ennlux_sar dut (.*);

  // trip between codes 36 and 37
  assign comp = code < 6'd37;

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------
  task automatic sample();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {code, comp_en, done};
    samples++;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
  endtask

  // Between edges on a fixed grid, clock stopped or running. The grid is
  // offset by half a step so that no sample races the design's own
  // evaluation at time zero or at an edge.
  initial begin
    #(GRID / 2);
    forever begin
      sample();
      #(GRID);
    end
  end

  // at every clock edge
  always @(posedge clk or negedge clk) sample();

  // ends of search, as seen by the clock
  logic done_seen = 1'b0;
  always @(posedge clk) begin
    if (done === 1'b1 && !done_seen) searches++;
    done_seen <= (done === 1'b1);
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    #(STOPPED) running = 1'b1;
  end

  always begin
    wait (running);
    #(PERIOD / 2) clk = ~clk;
  end

  // Released between edges, reset again after the first search and during
  // the second, so the first and third searches end.
  initial begin
    #(RELEASE)             rst_n = 1'b1;
    #(HELD - RELEASE)      rst_n = 1'b0;
    #(REHELD - HELD)       rst_n = 1'b1;
    #(INTERRUPT - REHELD)  rst_n = 1'b0;
    #(RESUME - INTERRUPT)  rst_n = 1'b1;
    #(END - RESUME);
    if (searches != 2)
      $fatal(1, "logic_reset_tb: %0d searches ended, 2 expected", searches);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
