// -----------------------------------------------------------------------------
// latch_map.v -- sky130hd latches, the cleared one included
// -----------------------------------------------------------------------------

// The stock map has no latch with a clear, which the input latch needs to hold
// code 0 through reset with either clock level.

module $_DLATCH_P_ (input E, input D, output Q);
    sky130_fd_sc_hd__dlxtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_ (input E, input D, output Q);
    sky130_fd_sc_hd__dlxtn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .Q(Q));
endmodule

module $_DLATCH_NN0_ (input E, input R, input D, output Q);
    sky130_fd_sc_hd__dlrtn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(R), .Q(Q));
endmodule
