// LAKRO calibration search for d_cosim

module lakro_cal_cosim (
    input  logic [8:0]  din,   // {code_ext[4:0], use_ext, cmp, rst_n, clk}
    output logic [17:0] dout   // {plate[6:0], done, code[4:0], cal_en, strobe, chop, rep_int, rep_rst}
);

  logic       rep_rst;
  logic       rep_int;
  logic       chop;
  logic       strobe;
  logic       cal_en;
  logic [6:0] plate;
  logic [4:0] code;
  logic       done;

  lakro_cal search (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .cmp     (din[2]),
      .use_ext (din[3]),
      .code_ext(din[8:4]),
      .rep_rst (rep_rst),
      .rep_int (rep_int),
      .chop    (chop),
      .strobe  (strobe),
      .cal_en  (cal_en),
      .plate   (plate),
      .code    (code),
      .done    (done)
  );

  assign dout = {plate, done, code, cal_en, strobe, chop, rep_int, rep_rst};

endmodule
