// One instance of each characterised hdll twin, every input on its own port.
module hdll_cells (
  inputiso1p_1_A,
  inputiso1p_1_SLEEP,
  inputiso1p_1_X,
  isobufsrc_4_A,
  isobufsrc_4_SLEEP,
  isobufsrc_4_X,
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
  inputiso1n_1_X
);
  input inputiso1p_1_A;
  input inputiso1p_1_SLEEP;
  output inputiso1p_1_X;
  input isobufsrc_4_A;
  input isobufsrc_4_SLEEP;
  output isobufsrc_4_X;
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

  sky130_fd_sc_hdll__inputiso1p_1 inputiso1p_1 (
    .A(inputiso1p_1_A),
    .SLEEP(inputiso1p_1_SLEEP),
    .X(inputiso1p_1_X)
  );

  sky130_fd_sc_hdll__isobufsrc_4 isobufsrc_4 (
    .A(isobufsrc_4_A),
    .SLEEP(isobufsrc_4_SLEEP),
    .X(isobufsrc_4_X)
  );

  sky130_fd_sc_hdll__isobufsrc_1 isobufsrc_1 (
    .A(isobufsrc_1_A),
    .SLEEP(isobufsrc_1_SLEEP),
    .X(isobufsrc_1_X)
  );

  sky130_fd_sc_hdll__isobufsrc_2 isobufsrc_2 (
    .A(isobufsrc_2_A),
    .SLEEP(isobufsrc_2_SLEEP),
    .X(isobufsrc_2_X)
  );

  sky130_fd_sc_hdll__isobufsrc_8 isobufsrc_8 (
    .A(isobufsrc_8_A),
    .SLEEP(isobufsrc_8_SLEEP),
    .X(isobufsrc_8_X)
  );

  sky130_fd_sc_hdll__isobufsrc_16 isobufsrc_16 (
    .A(isobufsrc_16_A),
    .SLEEP(isobufsrc_16_SLEEP),
    .X(isobufsrc_16_X)
  );

  sky130_fd_sc_hdll__inputiso0n_1 inputiso0n_1 (
    .A(inputiso0n_1_A),
    .SLEEP_B(inputiso0n_1_SLEEP_B),
    .X(inputiso0n_1_X)
  );

  sky130_fd_sc_hdll__inputiso0p_1 inputiso0p_1 (
    .A(inputiso0p_1_A),
    .SLEEP(inputiso0p_1_SLEEP),
    .X(inputiso0p_1_X)
  );

  sky130_fd_sc_hdll__inputiso1n_1 inputiso1n_1 (
    .A(inputiso1n_1_A),
    .SLEEP_B(inputiso1n_1_SLEEP_B),
    .X(inputiso1n_1_X)
  );
endmodule
