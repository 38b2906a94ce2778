// Control wrapper for ngspice d_cosim
`timescale 1ns / 1ps

module control_cosim (
    input  logic [12:0] din,
    output logic [16:0] dout
);

  control core (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .sel      (din[3:2]),
      .trim_load(din[4]),
      .trim_in  (din[11:5]),
      .cmp      (din[12]),
      .trim     (dout[6:0]),
      .swap     (dout[7]),
      .cal      (dout[8]),
      .cal_hold (dout[9]),
      .strobe_en(dout[10]),
      .ch_en    (dout[14:11]),
      .cal_done (dout[15]),
      .cal_clip (dout[16]),
      .trim_out ()
  );

endmodule
