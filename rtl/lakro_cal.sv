// LAKRO calibration search

module lakro_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       rep_rst,
    output logic       rep_int,
    output logic       chop,
    output logic       strobe,
    output logic       cal_en,
    output logic [4:0] code,
    output logic       done
);

  localparam logic [4:0] NOMINAL_CODE = 5'd12;
  localparam logic [3:0] LAST_WAIT = 4'd15;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    RESET,
    INTEGRATE,
    HOLD,
    FINISHED
  } state_t;

  state_t     state;
  logic [3:0] wait_count;
  logic [4:0] mask;
  logic [4:0] first_code;
  logic       hold;
  logic       strobe_armed;

  logic       keep;
  logic [4:0] decided;
  logic [4:0] code_mean;

  // Decide the bit under trial
  assign keep     = cmp ^ chop;
  assign decided  = keep ? code : (code & ~mask);

  // Round the mean of both passes up at one half
  assign code_mean = (first_code >> 1) + (decided >> 1) + {4'd0, first_code[0] | decided[0]};

  // Search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      mask       <= '0;
      first_code <= '0;
      code       <= NOMINAL_CODE;
      cal_en     <= 1'b0;
      rep_rst    <= 1'b0;
      rep_int    <= 1'b0;
      hold       <= 1'b0;
      chop       <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state   <= SETTLE;
          cal_en  <= 1'b1;
          rep_rst <= 1'b1;
        end

        SETTLE: begin
          if (wait_count == LAST_WAIT) begin
            state <= RESET;
            mask  <= 5'b10000;
            code  <= 5'b10000;
          end else begin
            wait_count <= wait_count + 4'd1;
          end
        end

        RESET: begin
          state   <= INTEGRATE;
          rep_rst <= 1'b0;
          rep_int <= 1'b1;
        end

        INTEGRATE: begin
          state   <= HOLD;
          rep_int <= 1'b0;
          hold    <= 1'b1;
        end

        HOLD: begin
          hold <= 1'b0;
          if (!mask[0]) begin
            state   <= RESET;
            rep_rst <= 1'b1;
            mask    <= mask >> 1;
            code    <= decided | (mask >> 1);
          end else if (!chop) begin
            state      <= RESET;
            rep_rst    <= 1'b1;
            chop       <= 1'b1;
            first_code <= decided;
            mask       <= 5'b10000;
            code       <= 5'b10000;
          end else begin
            state  <= FINISHED;
            chop   <= 1'b0;
            cal_en <= 1'b0;
            done   <= 1'b1;
            mask   <= '0;
            code   <= code_mean;
          end
        end

        default: state <= FINISHED;
      endcase
    end
  end

  // Strobe from the falling edge in the hold cycle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_armed <= 1'b0;
    else strobe_armed <= hold;
  end

  // The AND of a falling-edge and a rising-edge flop cannot glitch: each input is steady while the other one moves.
  assign strobe = strobe_armed & hold;

endmodule
