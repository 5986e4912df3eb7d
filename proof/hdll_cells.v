// One instance of each characterised hdll twin, every input on its own port.
module hdll_cells (
  inputiso1p_1_A,
  inputiso1p_1_SLEEP,
  inputiso1p_1_X,
  isobufsrc_4_A,
  isobufsrc_4_SLEEP,
  isobufsrc_4_X
);
  input inputiso1p_1_A;
  input inputiso1p_1_SLEEP;
  output inputiso1p_1_X;
  input isobufsrc_4_A;
  input isobufsrc_4_SLEEP;
  output isobufsrc_4_X;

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
endmodule
