`timescale 1ns / 1ps

// d_cosim may reorder separate ports, so the block is reached through one
// input vector and one output vector. The shim takes the first node of a
// vector as its most significant bit, so an instance card lists decision first
// and clk last, strobe first and coarse[0] last.
module okefa_tune_cosim (
    input  logic [6:0]  din,
    output logic [21:0] dout
);

    okefa_tune_logic logic_block (
        .clk(din[0]),
        .en(din[1]),
        .tune(din[2]),
        .trim(din[5:3]),
        .decision(din[6]),
        .coarse(dout[2:0]),
        .fine(dout[8:3]),
        .phase(dout[16:9]),
        .fine_en(dout[17]),
        .replica_en(dout[18]),
        .detector_en(dout[19]),
        .dump(dout[20]),
        .strobe(dout[21])
    );

endmodule
