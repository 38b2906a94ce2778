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

  localparam int SettleCycles = 8;
  localparam int SearchCycles = 12;

  typedef enum logic [2:0] {
    Settle,
    SearchA,
    SearchB,
    Load,
    Run
  } mode_t;

  mode_t      mode;
  logic [3:0] count;
  logic [5:0] code;
  logic [5:0] bit_mask;
  logic [5:0] code_a;
  logic       too_high;
  logic [1:0] sel_q;
  logic       run_q;

  // Resolve the bit under trial with the last decision
  function automatic logic [5:0] resolved(input logic [5:0] c, input logic [5:0] m, input logic high);
    return high ? (c & ~m) : c;
  endfunction

  logic [5:0] code_final;
  assign code_final = resolved(code, bit_mask, too_high);

  // Rising edge: trial codes and mode
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode     <= Settle;
      count    <= '0;
      code     <= 6'd32;
      bit_mask <= 6'd32;
      code_a   <= '0;
      trim     <= 7'd64;
      swap     <= 1'b0;
      cal_done <= 1'b0;
      cal_clip <= 1'b0;
    end else begin
      case (mode)
        Settle: begin
          count <= count + 1'b1;
          if (trim_load && count == 0) begin
            // Restore a stored code in place of a search
            mode <= Load;
            trim <= trim_in;
          end else if (count == SettleCycles - 1) begin
            mode     <= SearchA;
            count    <= '0;
            code     <= 6'd32;
            bit_mask <= 6'd32;
            trim     <= {6'd32, 1'b0};
          end
        end

        SearchA, SearchB: begin
          count <= count + 1'b1;
          if (count[0]) begin
            if (bit_mask == 6'd1) begin
              // Close this search with its last decision
              if (code_final == 6'd0 || code_final == 6'd63) cal_clip <= 1'b1;
              count <= '0;
              if (mode == SearchA) begin
                mode     <= SearchB;
                code_a   <= code_final;
                swap     <= 1'b1;
                code     <= 6'd32;
                bit_mask <= 6'd32;
                trim     <= {6'd32, 1'b0};
              end else begin
                mode     <= Run;
                swap     <= 1'b0;
                trim     <= {1'b0, code_a} + {1'b0, code_final} + 7'd1;
                cal_done <= 1'b1;
              end
            end else begin
              // Apply the next trial bit
              code     <= code_final | (bit_mask >> 1);
              bit_mask <= bit_mask >> 1;
              trim     <= {code_final | (bit_mask >> 1), 1'b0};
            end
          end
        end

        Load: begin
          mode     <= Run;
          cal_done <= 1'b1;
        end

        default: ;
      endcase
    end
  end

  // Falling edge: hold requests, decisions, channel register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_hold     <= 1'b0;
      too_high     <= 1'b0;
      strobe_en    <= 1'b0;
      cal          <= 1'b1;
      sel_q        <= '0;
      run_q        <= 1'b0;
    end else begin
      sel_q     <= sel;
      run_q     <= (mode == Run);
      cal       <= (mode != Run);
      strobe_en <= (mode == Settle) || (mode == SearchA) || (mode == SearchB);

      if (cal_hold) begin
        // Read the comparator one strobe after the trial; swap inverts its sense
        too_high <= cmp ^ swap;
        cal_hold <= 1'b0;
      end else if ((mode == SearchA || mode == SearchB) && !count[0]) begin
        cal_hold <= 1'b1;
      end
    end
  end

  // Decode the registered channel
  always_comb begin
    ch_en = '0;
    if (run_q) ch_en[sel_q] = 1'b1;
  end

  assign trim_out = trim;

endmodule
