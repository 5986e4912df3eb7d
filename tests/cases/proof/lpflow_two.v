// clkinvkapwr_2 and isobufsrc_4, every input on its own port.
module lpflow_two (
  clkinvkapwr_2_A,
  clkinvkapwr_2_Y,
  isobufsrc_4_A,
  isobufsrc_4_SLEEP,
  isobufsrc_4_X
);
  input clkinvkapwr_2_A;
  output clkinvkapwr_2_Y;
  input isobufsrc_4_A;
  input isobufsrc_4_SLEEP;
  output isobufsrc_4_X;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 clkinvkapwr_2 (
    .A(clkinvkapwr_2_A),
    .Y(clkinvkapwr_2_Y)
  );

  sky130_fd_sc_hd__lpflow_isobufsrc_4 isobufsrc_4 (
    .A(isobufsrc_4_A),
    .SLEEP(isobufsrc_4_SLEEP),
    .X(isobufsrc_4_X)
  );
endmodule
