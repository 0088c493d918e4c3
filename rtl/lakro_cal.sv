// LAKRO calibration search

module lakro_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       use_ext,
    input  logic [4:0] code_ext,
    output logic       rep_rst,
    output logic       rep_int,
    output logic       chop,
    output logic       strobe,
    output logic       cal_en,
    output logic [6:0] plate,
    output logic [4:0] code,
    output logic       done
);

  localparam logic [4:0] NOMINAL_CODE = 5'd12;
  localparam logic [4:0] TOP_CODE = 5'd31;
  localparam logic [3:0] LAST_WAIT = 4'd15;
  localparam logic [6:0] PLATE_VCM = 7'b0001000;
  localparam logic [8:0] ROUNDING = 9'd4;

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
  logic [4:0] whole;
  logic       fraction_half;
  logic       fraction_first;
  logic [6:0] first_result;
  logic [4:0] found;
  logic       hold;
  logic       strobe_armed;

  logic       keep;
  logic [4:0] decided;
  logic [4:0] fraction_code;
  logic       top;
  logic [2:0] quarters;
  logic [2:0] shift;
  logic [6:0] plate_shifted;
  logic [6:0] result;
  logic [8:0] sum;
  logic [5:0] mean;
  logic [4:0] code_mean;

  // Decide the trial
  assign keep    = cmp ^ chop;
  assign decided = keep ? code : (code & ~mask);

  // Fractional trials test the next whole code with the threshold lowered by 2, then 1 or 3 quarter
  // steps. At the top there is no code 32, so they test code 31 with the threshold raised by the
  // complement instead, which keeps a pass exact up to 31.75.
  assign fraction_code = (decided == TOP_CODE) ? TOP_CODE : decided + 5'd1;
  assign top           = whole == TOP_CODE;
  assign quarters      = !fraction_half ? 3'd2 : (fraction_first ? 3'd1 : 3'd3);
  assign shift         = top ? 3'd4 - quarters : quarters;

  // Plate B of the side fed from the upper tap steps up to lower the threshold, and the chop swaps the sides
  assign plate_shifted = (chop ^ top) ? (PLATE_VCM >> shift) : (PLATE_VCM << shift);

  // Sum both passes in 9 bits, because two results of 127 and the rounding overflow 8 bits. The
  // rounding is half a step with nothing added for each pass's truncation to the quarter below: a latch
  // offset reads the mean high by about e^2 (28 + N), and a pass stopped at result 0 has read below
  // code 0. When the passes agree the sum is even and 4 or 5 give the same code.
  assign result    = {whole, fraction_first, keep};
  assign sum       = {2'b00, first_result} + {2'b00, result} + ROUNDING;
  assign mean      = 6'(sum >> 3);
  assign code_mean = mean[5] ? TOP_CODE : mean[4:0];

  // Release synchroniser
  // rst_n clears every register at once, but its release reaches the search through two flops, so
  // no register can see the release one edge before another when it comes close to a clock edge.
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // Search sequence
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state          <= IDLE;
      wait_count     <= '0;
      mask           <= '0;
      whole          <= '0;
      fraction_half  <= 1'b0;
      fraction_first <= 1'b0;
      first_result   <= '0;
      found          <= NOMINAL_CODE;
      code           <= NOMINAL_CODE;
      plate          <= PLATE_VCM;
      cal_en         <= 1'b0;
      rep_rst        <= 1'b0;
      rep_int        <= 1'b0;
      hold           <= 1'b0;
      chop           <= 1'b0;
      done           <= 1'b0;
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

        // The plate steps on the edge that ends the integration. Its select drivers lag the steering
        // pair's, so the charge that the taps give up during the step never shortens the integration.
        INTEGRATE: begin
          state   <= HOLD;
          rep_int <= 1'b0;
          hold    <= 1'b1;
          if (mask == '0) plate <= plate_shifted;
        end

        HOLD: begin
          hold  <= 1'b0;
          plate <= PLATE_VCM;
          if (chop && mask == '0 && fraction_half) begin
            state         <= FINISHED;
            chop          <= 1'b0;
            cal_en        <= 1'b0;
            done          <= 1'b1;
            fraction_half <= 1'b0;
            found         <= code_mean;
            code          <= use_ext ? code_ext : code_mean;
          end else begin
            state   <= RESET;
            rep_rst <= 1'b1;
            if (mask > 5'b00001) begin
              mask <= mask >> 1;
              code <= decided | (mask >> 1);
            end else if (mask == 5'b00001) begin
              mask  <= '0;
              whole <= decided;
              code  <= fraction_code;
            end else if (!fraction_half) begin
              fraction_half  <= 1'b1;
              fraction_first <= keep;
            end else begin
              chop          <= 1'b1;
              first_result  <= result;
              fraction_half <= 1'b0;
              mask          <= 5'b10000;
              code          <= 5'b10000;
            end
          end
        end

        // The banks follow every trial of the search, because an external code on the replica's bank
        // would make each trial keep its bit. The external code is taken only from here on.
        FINISHED: code <= use_ext ? code_ext : found;

        default: state <= FINISHED;
      endcase
    end
  end

  // Strobe from the falling edge in the hold cycle
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) strobe_armed <= 1'b0;
    else strobe_armed <= hold;
  end

  // The AND of a falling-edge and a rising-edge flop cannot glitch: each input is steady while the other one moves.
  assign strobe = strobe_armed & hold;

endmodule
