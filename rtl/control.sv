// Calibration and channel control
`timescale 1ns / 1ps

module control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic       trim_load,
    input  logic [6:0] trim_in,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       swap,
    output logic       cal,
    output logic       cal_hold,
    output logic       strobe_en,
    output logic [3:0] ch_en,
    output logic       cal_done,
    output logic       cal_clip,
    output logic [6:0] trim_out
);

  // Four cycles: the bias has run for the 5 us that reset must last, and the held output is
  // steady from the second track. The rest covers the comparator's enable step.
  localparam int SettleCycles = 4;

  // Falling edges that the release of rst_n spends in the synchroniser
  localparam int ResetStages = 2;

  typedef enum logic [1:0] {
    Settle,
    SearchA,
    SearchB,
    Run
  } mode_t;

  mode_t      mode;
  logic [3:0] count;
  logic [5:0] code;
  logic [5:0] bit_mask;
  logic [5:0] code_a;
  logic [1:0] sel_q;
  logic       run_q;

  // Reset synchroniser
  logic [ResetStages-1:0] reset_sync;
  logic                   reset_n;

  // Keep or drop the bit under trial; swap inverts the comparator's sense
  logic [5:0] kept;
  assign kept = (cmp ^ swap) ? (code & ~bit_mask) : code;

  // Assert reset at once and release it on a falling edge. A release that reached the
  // registers straight from rst_n could split them across an edge, leaving the mode in Run
  // with cal_done still low.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[ResetStages-2:0], 1'b1};
  end

  assign reset_n = reset_sync[ResetStages-1];

  // Every register moves at the falling edge. A trial code applied here gets one ordinary
  // hold, which recharges the level-shift capacitor, and one track before its strobed hold.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode      <= Settle;
      count     <= '0;
      code      <= 6'd32;
      bit_mask  <= 6'd32;
      code_a    <= '0;
      trim      <= 7'd64;
      swap      <= 1'b0;
      cal_done  <= 1'b0;
      cal_clip  <= 1'b0;
      cal_hold  <= 1'b0;
      strobe_en <= 1'b0;
      cal       <= 1'b1;
      sel_q     <= '0;
      run_q     <= 1'b0;
    end else begin
      sel_q     <= sel;
      run_q     <= (mode == Run);
      cal       <= (mode != Run);
      strobe_en <= (mode != Run);

      case (mode)
        Settle: begin
          count <= count + 1'b1;
          if (trim_load && count == 0) begin
            // Restore a stored code in place of a search
            mode     <= Run;
            trim     <= trim_in;
            cal_done <= 1'b1;
          end else if (count == SettleCycles - 1) begin
            mode <= SearchA;
          end
        end

        SearchA, SearchB: begin
          if (!cal_hold) begin
            // Skip the next track, so the comparator is strobed in the middle of a long hold
            cal_hold <= 1'b1;
          end else begin
            cal_hold <= 1'b0;
            if (bit_mask == 6'd1) begin
              // Close this search with its last decision
              if (kept == 6'd0 || kept == 6'd63) cal_clip <= 1'b1;
              if (mode == SearchA) begin
                mode     <= SearchB;
                code_a   <= kept;
                swap     <= 1'b1;
                code     <= 6'd32;
                bit_mask <= 6'd32;
                trim     <= {6'd32, 1'b0};
              end else begin
                mode     <= Run;
                swap     <= 1'b0;
                trim     <= {1'b0, code_a} + {1'b0, kept} + 7'd1;
                cal_done <= 1'b1;
              end
            end else begin
              // Apply the next trial bit
              code     <= kept | (bit_mask >> 1);
              bit_mask <= bit_mask >> 1;
              trim     <= {kept | (bit_mask >> 1), 1'b0};
            end
          end
        end

        default: ;
      endcase
    end
  end

  // Decode the registered channel
  // The conditional operator passes an unknown run_q or sel_q on to ch_en, where the reset
  // test sees it; an if statement would turn it into 0000.
  assign ch_en = run_q ? 4'b0001 << sel_q : 4'b0000;

  assign trim_out = trim;

endmodule
