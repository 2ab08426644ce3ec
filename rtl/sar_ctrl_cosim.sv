// sar_ctrl with vector ports for ngspice d_cosim through Verilator (ngspice vlnggen)

// The shim that vlnggen builds hands the nodes of a d_cosim instance to each vector port from its left end, so an
// ascending range makes node k bit k. It also takes ports in the order of Verilator's class, which keeps declaration
// order within one width but puts narrower ports first, and it cannot carry a port wider than 32 bits. We therefore
// split the 84 outputs into three ports of 28 bits. The nodes then run din[0:3] = clk, rst_n, pd, q and outputs
// 0 to 83 = lvl0..lvl56, trk, rst, jm2..jm7, js2..js6, stm, sts, tref, cen, pda, dvalid, dout0..dout7.

/* verilator lint_off ASCRANGE */
module sar_ctrl_cosim (
    input  logic [0:3]  din,
    output logic [0:27] out_0_27,
    output logic [0:27] out_28_55,
    output logic [0:27] out_56_83
);
/* verilator lint_on ASCRANGE */

  logic [56:0] lvl;
  logic [7:2]  jm;
  logic [6:2]  js;
  logic [7:0]  dout;
  logic        trk, rst, stm, sts, tref, cen, pda, dvalid;
  logic [83:0] nodes;

  sar_ctrl controller (
      .clk(din[0]), .rst_n(din[1]), .pd(din[2]), .q(din[3]),
      .lvl, .trk, .rst, .jm, .js, .stm, .sts, .tref, .cen, .pda, .dout, .dvalid
  );

  assign nodes = {dout, dvalid, pda, cen, tref, sts, stm, js, jm, rst, trk, lvl};

  always_comb
    for (int k = 0; k < 28; k++) begin
      out_0_27[k] = nodes[k];
      out_28_55[k] = nodes[k + 28];
      out_56_83[k] = nodes[k + 56];
    end

endmodule
