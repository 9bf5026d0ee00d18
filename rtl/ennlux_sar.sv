// ---------------------------------------------------------------------------
// ennlux_sar.sv : start-up offset search for the trim DAC
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ennlux_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic       load,
  input  logic [5:0] code_in,
  output logic [5:0] code,
  output logic       comp_en,
  output logic       done
);

  // Reset leaves the DAC at mid-scale, which is also the MSB's trial code,
  // so the outputs stay balanced while the sensor charges.
  localparam logic [5:0] CODE_RESET  = 6'd32;
  localparam int         WAIT_CLOCKS = 32;
  localparam int         BIT_CLOCKS  = 10;

  typedef enum logic [1:0] {WAIT, SEARCH, HOLD} state_t;

  state_t     state;
  logic [1:0] sync;
  logic [4:0] timer;
  logic [3:0] phase;
  logic [2:0] bit_index;
  logic       all_high;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  // A reset held low from time zero makes no falling edge, and a simulator
  // that sets its inputs before time zero would leave every register
  // unknown until the first clock. always_comb runs once at time zero, after
  // the registers wait on their clear, so the clear takes effect at once.
  logic clear_n;
  always_comb clear_n = rst_n;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire run_n = sync[1];

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  // A bit's trial code is applied on phase 0. The comparator fires on the
  // edges that end phases 2, 5 and 8, because comp_en is high for exactly
  // those clocks and the clock gate passes the following rising edge. The
  // first firing comes 60 ns after the trial code, four time constants of
  // the comparator's input filter. Its latched decision is sampled one edge
  // later, at the ends of phases 3, 6 and 9, and the last sample also
  // decides the bit.
  wire sample = (phase == 4'd3) || (phase == 4'd6) || (phase == 4'd9);
  wire arm    = (phase == 4'd1) || (phase == 4'd4) || (phase == 4'd7);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state     <= WAIT;
      timer     <= '0;
      phase     <= '0;
      bit_index <= 3'd5;
      all_high  <= 1'b1;
      code      <= CODE_RESET;
      comp_en   <= 1'b0;
      done      <= 1'b0;
    end else if (load) begin
      state   <= HOLD;
      code    <= code_in;
      comp_en <= 1'b0;
      done    <= 1'b1;
    end else begin
      case (state)

        // sensor settling, synchroniser clocks included
        WAIT: begin
          timer <= timer + 5'd1;
          if (timer == 5'(WAIT_CLOCKS - 3)) begin
            state     <= SEARCH;
            phase     <= '0;
            bit_index <= 3'd5;
            all_high  <= 1'b1;
            code      <= 6'b100000;
          end
        end

        SEARCH: begin
          comp_en <= arm;
          if (sample && !comp)
            all_high <= 1'b0;

          if (phase == 4'(BIT_CLOCKS - 1)) begin
            code[bit_index] <= all_high && comp;
            phase           <= '0;
            all_high        <= 1'b1;
            if (bit_index == 3'd0) begin
              state <= HOLD;
              done  <= 1'b1;
            end else begin
              code[bit_index - 3'd1] <= 1'b1;
              bit_index              <= bit_index - 3'd1;
            end
          end else begin
            phase <= phase + 4'd1;
          end
        end

        default: begin
          comp_en <= 1'b0;
          done    <= 1'b1;
        end

      endcase
    end
  end

endmodule
