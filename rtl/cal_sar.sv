// Offset calibration search for kethold. en is asynchronous to clk, so its rise reaches the search through two
// flops while its fall resets the whole block at once. In reset the code sits at 31 with the half-step element
// on, an exact zero of trim, and the channel samples. Once enabled, the block holds the OTA in calibration for
// 2 reset cycles, then tries each trim bit from the MSB in an 8-cycle slot (2 cycles of output reset, 5 of
// integration, 1 of strobe) with the half-step element off, keeps the bit when cmp = 0 at the end of the slot,
// and after the sixth decision turns the element back on, so the kept code rounds to the nearest step. It then
// drops cal and raises done on the 53rd clock edge after en rises, and holds the code until en falls.
module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal,
    output logic       ores,
    output logic       strobe,
    output logic       done
);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    START  = 2'd1,
    SEARCH = 2'd2,
    FINISH = 2'd3
  } state_t;

  localparam logic [5:0] ZERO_TRIM = 6'b011111;
  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam logic [2:0] LAST_PHASE = 3'd7;

  state_t     state;
  logic [1:0] en_sync;
  logic       enabled;
  logic [2:0] phase;
  logic [2:0] bit_index;
  logic [2:0] next_phase;

  assign next_phase = phase + 3'd1;

  // en synchronizer
  // A falling en clears both flops at once, so a high pulse shorter than a clock never gets through. A rise
  // passes both flops, which gives the first one a whole cycle to settle when en moves at its clock edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  assign enabled = en_sync[1];

  // The search takes its reset from the synchronizer asynchronously, so every output returns to its reset
  // value as soon as en falls. The release comes just after a clock edge and is timed as recovery.
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      state     <= IDLE;
      phase     <= 3'd0;
      bit_index <= 3'd5;
      trim      <= ZERO_TRIM;
      half      <= 1'b1;
      cal       <= 1'b0;
      ores      <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state <= START;
          phase <= 3'd0;
          cal   <= 1'b1;
          ores  <= 1'b1;
        end

        START: begin
          if (phase == 3'd1) begin
            state     <= SEARCH;
            phase     <= 3'd0;
            bit_index <= 3'd5;
            trim      <= MID_SCALE;
            half      <= 1'b0;
          end else begin
            phase <= next_phase;
          end
        end

        SEARCH: begin
          if (phase == LAST_PHASE) begin
            trim[bit_index] <= ~cmp;
            strobe          <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= FINISH;
              cal   <= 1'b0;
              half  <= 1'b1;
              done  <= 1'b1;
            end else begin
              trim[bit_index-3'd1] <= 1'b1;
              bit_index            <= bit_index - 3'd1;
              phase                <= 3'd0;
              ores                 <= 1'b1;
            end
          end else begin
            phase  <= next_phase;
            ores   <= (next_phase < 3'd2);
            strobe <= (next_phase == LAST_PHASE);
          end
        end

        default: begin
          state <= FINISH;
        end
      endcase
    end
  end

endmodule
