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
  lsbuf_lh_isowell_4_X,
  isobufsrc_1_A,
  isobufsrc_1_SLEEP,
  isobufsrc_1_X,
  isobufsrc_2_A,
  isobufsrc_2_SLEEP,
  isobufsrc_2_X,
  isobufsrc_8_A,
  isobufsrc_8_SLEEP,
  isobufsrc_8_X,
  isobufsrc_16_A,
  isobufsrc_16_SLEEP,
  isobufsrc_16_X,
  inputiso0n_1_A,
  inputiso0n_1_SLEEP_B,
  inputiso0n_1_X,
  inputiso0p_1_A,
  inputiso0p_1_SLEEP,
  inputiso0p_1_X,
  inputiso1n_1_A,
  inputiso1n_1_SLEEP_B,
  inputiso1n_1_X,
  clkinvkapwr_1_A,
  clkinvkapwr_1_Y,
  clkinvkapwr_4_A,
  clkinvkapwr_4_Y,
  clkinvkapwr_8_A,
  clkinvkapwr_8_Y,
  clkinvkapwr_16_A,
  clkinvkapwr_16_Y,
  clkbufkapwr_1_A,
  clkbufkapwr_1_X,
  clkbufkapwr_2_A,
  clkbufkapwr_2_X,
  clkbufkapwr_4_A,
  clkbufkapwr_4_X,
  clkbufkapwr_8_A,
  clkbufkapwr_8_X,
  clkbufkapwr_16_A,
  clkbufkapwr_16_X,
  bleeder_1_SHORT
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
  input isobufsrc_1_A;
  input isobufsrc_1_SLEEP;
  output isobufsrc_1_X;
  input isobufsrc_2_A;
  input isobufsrc_2_SLEEP;
  output isobufsrc_2_X;
  input isobufsrc_8_A;
  input isobufsrc_8_SLEEP;
  output isobufsrc_8_X;
  input isobufsrc_16_A;
  input isobufsrc_16_SLEEP;
  output isobufsrc_16_X;
  input inputiso0n_1_A;
  input inputiso0n_1_SLEEP_B;
  output inputiso0n_1_X;
  input inputiso0p_1_A;
  input inputiso0p_1_SLEEP;
  output inputiso0p_1_X;
  input inputiso1n_1_A;
  input inputiso1n_1_SLEEP_B;
  output inputiso1n_1_X;
  input clkinvkapwr_1_A;
  output clkinvkapwr_1_Y;
  input clkinvkapwr_4_A;
  output clkinvkapwr_4_Y;
  input clkinvkapwr_8_A;
  output clkinvkapwr_8_Y;
  input clkinvkapwr_16_A;
  output clkinvkapwr_16_Y;
  input clkbufkapwr_1_A;
  output clkbufkapwr_1_X;
  input clkbufkapwr_2_A;
  output clkbufkapwr_2_X;
  input clkbufkapwr_4_A;
  output clkbufkapwr_4_X;
  input clkbufkapwr_8_A;
  output clkbufkapwr_8_X;
  input clkbufkapwr_16_A;
  output clkbufkapwr_16_X;
  input bleeder_1_SHORT;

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

  sky130_fd_sc_hd__lpflow_isobufsrc_1 isobufsrc_1 (
    .A(isobufsrc_1_A),
    .SLEEP(isobufsrc_1_SLEEP),
    .X(isobufsrc_1_X)
  );

  sky130_fd_sc_hd__lpflow_isobufsrc_2 isobufsrc_2 (
    .A(isobufsrc_2_A),
    .SLEEP(isobufsrc_2_SLEEP),
    .X(isobufsrc_2_X)
  );

  sky130_fd_sc_hd__lpflow_isobufsrc_8 isobufsrc_8 (
    .A(isobufsrc_8_A),
    .SLEEP(isobufsrc_8_SLEEP),
    .X(isobufsrc_8_X)
  );

  sky130_fd_sc_hd__lpflow_isobufsrc_16 isobufsrc_16 (
    .A(isobufsrc_16_A),
    .SLEEP(isobufsrc_16_SLEEP),
    .X(isobufsrc_16_X)
  );

  sky130_fd_sc_hd__lpflow_inputiso0n_1 inputiso0n_1 (
    .A(inputiso0n_1_A),
    .SLEEP_B(inputiso0n_1_SLEEP_B),
    .X(inputiso0n_1_X)
  );

  sky130_fd_sc_hd__lpflow_inputiso0p_1 inputiso0p_1 (
    .A(inputiso0p_1_A),
    .SLEEP(inputiso0p_1_SLEEP),
    .X(inputiso0p_1_X)
  );

  sky130_fd_sc_hd__lpflow_inputiso1n_1 inputiso1n_1 (
    .A(inputiso1n_1_A),
    .SLEEP_B(inputiso1n_1_SLEEP_B),
    .X(inputiso1n_1_X)
  );

  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 clkinvkapwr_1 (
    .A(clkinvkapwr_1_A),
    .Y(clkinvkapwr_1_Y)
  );

  sky130_fd_sc_hd__lpflow_clkinvkapwr_4 clkinvkapwr_4 (
    .A(clkinvkapwr_4_A),
    .Y(clkinvkapwr_4_Y)
  );

  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 clkinvkapwr_8 (
    .A(clkinvkapwr_8_A),
    .Y(clkinvkapwr_8_Y)
  );

  sky130_fd_sc_hd__lpflow_clkinvkapwr_16 clkinvkapwr_16 (
    .A(clkinvkapwr_16_A),
    .Y(clkinvkapwr_16_Y)
  );

  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 clkbufkapwr_1 (
    .A(clkbufkapwr_1_A),
    .X(clkbufkapwr_1_X)
  );

  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 clkbufkapwr_2 (
    .A(clkbufkapwr_2_A),
    .X(clkbufkapwr_2_X)
  );

  sky130_fd_sc_hd__lpflow_clkbufkapwr_4 clkbufkapwr_4 (
    .A(clkbufkapwr_4_A),
    .X(clkbufkapwr_4_X)
  );

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 clkbufkapwr_8 (
    .A(clkbufkapwr_8_A),
    .X(clkbufkapwr_8_X)
  );

  sky130_fd_sc_hd__lpflow_clkbufkapwr_16 clkbufkapwr_16 (
    .A(clkbufkapwr_16_A),
    .X(clkbufkapwr_16_X)
  );

  sky130_fd_sc_hd__lpflow_decapkapwr_3 decapkapwr_3 ();

  sky130_fd_sc_hd__lpflow_decapkapwr_4 decapkapwr_4 ();

  sky130_fd_sc_hd__lpflow_decapkapwr_6 decapkapwr_6 ();

  sky130_fd_sc_hd__lpflow_decapkapwr_8 decapkapwr_8 ();

  sky130_fd_sc_hd__lpflow_decapkapwr_12 decapkapwr_12 ();

  sky130_fd_sc_hd__lpflow_bleeder_1 bleeder_1 (
    .SHORT(bleeder_1_SHORT)
  );
endmodule
