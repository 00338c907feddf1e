// Model wake-up on frame 0xF5

`timescale 1ns / 1ps

module wake_tb;

    localparam logic [7:0] ADDRESS = 8'hF5;

    real  rf_dbm;
    logic carrier = 1'b0;
    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic rx, wake;
    bit   early   = 1'b0;

    frontend front (.rf_dbm(rf_dbm), .carrier(carrier), .clk(clk), .ready(1'b1), .rx(rx));
    correlator receiver (.clk(clk), .rst_n(rst_n), .rx(rx), .address(ADDRESS), .clear(1'b0),
                         .en(1'b1), .wake(wake), .ready());

    // clock as the frame bench drives it: high from 1 ns, falling at 63.5 ns, 125 ns period
    // unless +period=NS sets another
    real period = 125.0;
    initial begin
        if ($value$plusargs("period=%f", period) && !(period > 0.0)) $fatal(1, "wake_tb: bad period");
        #1;
        forever begin
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2);
        end
    end

    // reset released at 0.3 us
    initial #300 rst_n = 1'b1;

    // rx must be known from the first decision on
    always @(posedge clk) if (rst_n && $isunknown(rx)) $fatal(1, "wake_tb: rx unknown at %t", $realtime);

    // wake must stay low until 9.5 us, scaled with the clock period
    always @(posedge wake) if ($realtime < 9500 * period / 125.0) early = 1'b1;

    // frame: settle to 1 us, start bit, then the address MSB first at 1 Mb/s
    initial begin
        if (!$value$plusargs("dbm=%f", rf_dbm)) $fatal(1, "wake_tb: give +dbm=LEVEL");
        #1000 carrier = 1'b1;
        #1000;
        for (int i = 7; i >= 0; i--) begin
            carrier = ADDRESS[i];
            #1000;
        end
        carrier = 1'b0;
        #500;
        $display("wake = %0d", wake === 1'b1 && !early);
        $finish;
    end

endmodule
