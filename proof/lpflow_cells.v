// One instance of each lpflow cell characterised at tt, ss and ff, every input on its own port.
module lpflow_cells (
  clkinvkapwr_2_A,
  clkinvkapwr_2_Y,
  isobufsrc_4_A,
  isobufsrc_4_SLEEP,
  isobufsrc_4_X,
  inputiso1p_1_A,
  inputiso1p_1_SLEEP,
  inputiso1p_1_X,
  isobufsrckapwr_16_A,
  isobufsrckapwr_16_SLEEP,
  isobufsrckapwr_16_X,
  inputisolatch_1_D,
  inputisolatch_1_SLEEP_B,
  inputisolatch_1_Q,
  lsbuf_lh_isowell_tap_1_A,
  lsbuf_lh_isowell_tap_1_X,
  lsbuf_lh_hl_isowell_tap_1_A,
  lsbuf_lh_hl_isowell_tap_1_X,
  lsbuf_lh_hl_isowell_tap_2_A,
  lsbuf_lh_hl_isowell_tap_2_X,
  lsbuf_lh_hl_isowell_tap_4_A,
  lsbuf_lh_hl_isowell_tap_4_X,
  lsbuf_lh_isowell_tap_2_A,
  lsbuf_lh_isowell_tap_2_X,
  lsbuf_lh_isowell_tap_4_A,
  lsbuf_lh_isowell_tap_4_X,
  lsbuf_lh_isowell_4_A,
  lsbuf_lh_isowell_4_X
);
  input clkinvkapwr_2_A;
  output clkinvkapwr_2_Y;
  input isobufsrc_4_A;
  input isobufsrc_4_SLEEP;
  output isobufsrc_4_X;
  input inputiso1p_1_A;
  input inputiso1p_1_SLEEP;
  output inputiso1p_1_X;
  input isobufsrckapwr_16_A;
  input isobufsrckapwr_16_SLEEP;
  output isobufsrckapwr_16_X;
  input inputisolatch_1_D;
  input inputisolatch_1_SLEEP_B;
  output inputisolatch_1_Q;
  input lsbuf_lh_isowell_tap_1_A;
  output lsbuf_lh_isowell_tap_1_X;
  input lsbuf_lh_hl_isowell_tap_1_A;
  output lsbuf_lh_hl_isowell_tap_1_X;
  input lsbuf_lh_hl_isowell_tap_2_A;
  output lsbuf_lh_hl_isowell_tap_2_X;
  input lsbuf_lh_hl_isowell_tap_4_A;
  output lsbuf_lh_hl_isowell_tap_4_X;
  input lsbuf_lh_isowell_tap_2_A;
  output lsbuf_lh_isowell_tap_2_X;
  input lsbuf_lh_isowell_tap_4_A;
  output lsbuf_lh_isowell_tap_4_X;
  input lsbuf_lh_isowell_4_A;
  output lsbuf_lh_isowell_4_X;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 clkinvkapwr_2 (
    .A(clkinvkapwr_2_A),
    .Y(clkinvkapwr_2_Y)
  );

  sky130_fd_sc_hd__lpflow_isobufsrc_4 isobufsrc_4 (
    .A(isobufsrc_4_A),
    .SLEEP(isobufsrc_4_SLEEP),
    .X(isobufsrc_4_X)
  );

  sky130_fd_sc_hd__lpflow_inputiso1p_1 inputiso1p_1 (
    .A(inputiso1p_1_A),
    .SLEEP(inputiso1p_1_SLEEP),
    .X(inputiso1p_1_X)
  );

  sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 isobufsrckapwr_16 (
    .A(isobufsrckapwr_16_A),
    .SLEEP(isobufsrckapwr_16_SLEEP),
    .X(isobufsrckapwr_16_X)
  );

  sky130_fd_sc_hd__lpflow_inputisolatch_1 inputisolatch_1 (
    .D(inputisolatch_1_D),
    .SLEEP_B(inputisolatch_1_SLEEP_B),
    .Q(inputisolatch_1_Q)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 lsbuf_lh_isowell_tap_1 (
    .A(lsbuf_lh_isowell_tap_1_A),
    .X(lsbuf_lh_isowell_tap_1_X)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 lsbuf_lh_hl_isowell_tap_1 (
    .A(lsbuf_lh_hl_isowell_tap_1_A),
    .X(lsbuf_lh_hl_isowell_tap_1_X)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 lsbuf_lh_hl_isowell_tap_2 (
    .A(lsbuf_lh_hl_isowell_tap_2_A),
    .X(lsbuf_lh_hl_isowell_tap_2_X)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 lsbuf_lh_hl_isowell_tap_4 (
    .A(lsbuf_lh_hl_isowell_tap_4_A),
    .X(lsbuf_lh_hl_isowell_tap_4_X)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 lsbuf_lh_isowell_tap_2 (
    .A(lsbuf_lh_isowell_tap_2_A),
    .X(lsbuf_lh_isowell_tap_2_X)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 lsbuf_lh_isowell_tap_4 (
    .A(lsbuf_lh_isowell_tap_4_A),
    .X(lsbuf_lh_isowell_tap_4_X)
  );

  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 lsbuf_lh_isowell_4 (
    .A(lsbuf_lh_isowell_4_A),
    .X(lsbuf_lh_isowell_4_X)
  );
endmodule
