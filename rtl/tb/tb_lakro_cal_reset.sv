// LAKRO search logic reset test

`timescale 1ns / 1ps

module tb_lakro_cal_reset;

  localparam real HALF = 19.231;
  localparam int CYCLES = 80;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       use_ext;
  logic [4:0] code_ext;
  logic       rep_rst;
  logic       rep_int;
  logic       chop;
  logic       strobe;
  logic       cal_en;
  logic [6:0] plate;
  logic [4:0] code;
  logic       done;
  logic [17:0] outputs;
  logic [17:0] unknown;

  lakro_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .use_ext(use_ext),
      .code_ext(code_ext),
      .rep_rst(rep_rst),
      .rep_int(rep_int),
      .chop(chop),
      .strobe(strobe),
      .cal_en(cal_en),
      .plate(plate),
      .code(code),
      .done(done)
  );

  assign outputs = {plate, done, code, cal_en, strobe, chop, rep_int, rep_rst};

  // Collect every output bit that is ever unknown after reset
  task automatic sample(input string where);
    for (int index = 0; index < $bits(outputs); index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index]) $display("FAIL: output bit %0d unknown %s", index, where);
        unknown[index] = 1'b1;
      end
    end
  endtask

  initial begin
    unknown = '0;
    clk = 1'b0;
    cmp = 1'b0;
    use_ext = 1'b1;
    code_ext = 5'b10110;

    // Assert reset with no clock edge
    $display("asserting reset before the first clock edge");
    rst_n = 1'b0;
    #1;
    sample("in reset before any clock edge");

    // Clock through reset, release, and calibrate with a toggling comparator
    $display("releasing reset and running %0d cycles, use_ext high and toggled after done", CYCLES);
    repeat (3) begin
      clk = 1'b1;
      #(HALF) clk = 1'b0;
      #(HALF - 1) sample("in reset");
      #1;
    end
    rst_n = 1'b1;
    for (int cycle = 1; cycle <= CYCLES; cycle++) begin
      clk = 1'b1;
      #(HALF - 1) sample($sformatf("in the first half of cycle %0d", cycle));
      #1 clk = 1'b0;
      cmp = ~cmp;

      // Toggle the external code after done
      if (cycle % 5 == 0 && cycle > 60) begin
        use_ext = ~use_ext;
        code_ext = ~code_ext;
      end
      #(HALF - 1) sample($sformatf("in the second half of cycle %0d", cycle));
      #1;
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
