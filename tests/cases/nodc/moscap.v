module moscap_top ();
  utdrip_moscap moscap ();
endmodule
