// cal_fsm for d_cosim

`timescale 1ns / 100ps

// The shim advances VVP in whole precision ticks and reports an error
// when ngspice retreats by more than one tick, so the precision is kept
// coarse (100 ps) against the few-ps steps that ngspice rejects.

// ivlng hands the top ports over in its own order, so the wrapper keeps
// exactly one input vector and one output vector.
module cal_fsm_cosim (
    input  logic [4:0] din,
    output logic [4:0] dout
);

    cal_fsm fsm (
        .clk   (din[0]),
        .rst_n (din[1]),
        .pd    (din[2]),
        .above (din[3]),
        .below (din[4]),
        .code  (dout[2:0]),
        .done  (dout[3]),
        .cmp_en(dout[4])
    );


endmodule
