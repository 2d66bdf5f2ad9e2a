// The reset test with rst_n never asserted, so the registers keep their unknown start.
module reset_skipped_tb;
    reset_tb #(.ASSERT_RESET(0)) bench ();
endmodule
