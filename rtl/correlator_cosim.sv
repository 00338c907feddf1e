// Correlator for d_cosim

`timescale 1ns / 1ps

// Pack every input into one vector and every output into another, because Verilator's
// vlnggen reorders separate ports.
module correlator_cosim (
    input  wire [12:0] pins,
    output wire [2:0]  outs
);

    wire clk = pins[12];
    wire rst_n = pins[11];
    wire wake;
    wire ready;
    reg  alive;

    correlator #(
        .ADDRESS_BITS(8)
    ) core (
        .clk    (clk),
        .rst_n  (rst_n),
        .rx     (pins[10]),
        .clear  (pins[9]),
        .en     (pins[8]),
        .address(pins[7:0]),
        .wake   (wake),
        .ready  (ready)
    );

    // Report that the co-simulation runs: a d_cosim that failed to load leaves alive at 0.
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            alive <= 1'b0;
        else
            alive <= 1'b1;

    assign outs = {wake, alive, ready};

endmodule
