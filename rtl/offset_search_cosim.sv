// Offset search for d_cosim

`timescale 1ns/1ps

// Pack ports into one vector each way, because vlnggen reorders separate ports
module offset_search_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

    offset_search search (
        .clk      (din[0]),
        .en       (din[1]),
        .dec      (din[2]),
        .trim     (dout[5:0]),
        .half     (dout[6]),
        .cal_done (dout[7]),
        .cmp_en   (dout[8]),
        .hdr_en   (dout[9])
    );

endmodule
