// Correlator reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 125.0;
    localparam realtime BIT = 1000.0;

    logic       clk;
    logic       rst_n;
    logic       rx;
    logic       clear;
    logic [7:0] address;
    wire        wake;
    wire        ready;

    correlator #(.ADDRESS_BITS(8)) dut (
        .clk(clk), .rst_n(rst_n), .rx(rx), .address(address), .clear(clear), .en(1'b1), .wake(wake),
        .ready(ready)
    );

    // Count unknown outputs at every change and every clock edge
    int  unknown = 0;
    int  looks = 0;
    logic running = 1'b1;

    task automatic look(string where);
        looks++;
        if ($isunknown(wake) || $isunknown(ready)) begin
            unknown++;
            if (unknown <= 5)
                $display("  wake is %b and ready %b at %.1f ns (%s)", wake, ready, $realtime, where);
        end
    endtask

    always @(wake, ready) if ($realtime > 0.0) look("change");

    initial begin
        #0.001;
        while (running) begin
            look("poll");
            #(PERIOD / 4.0);
        end
    end

    // Send one bit of the frame per microsecond
    task automatic send_frame(logic [7:0] sent);
        logic [8:0] bits = {1'b1, sent};
        for (int i = 8; i >= 0; i--) begin
            rx = bits[i];
            #(BIT);
        end
        rx = 1'b0;
    endtask

    initial begin
        // Hold every input unknown in reset, clock included
        $display("Holding reset with every input unknown");
        clk = 1'bx;
        rx = 1'bx;
        clear = 1'bx;
        address = 8'bx;
        rst_n = 1'b0;
        #(3.0 * PERIOD);

        // Start the clock while reset is still low
        $display("Starting the clock in reset");
        clk = 1'b0;
        fork
            forever #(PERIOD / 2.0) clk = ~clk;
        join_none
        #(4.0 * PERIOD);

        // Release reset between clock edges, inputs still unknown
        $display("Releasing reset");
        #(0.3 * PERIOD) rst_n = 1'b1;
        #(0.4 * PERIOD);
        rx = 1'b0;
        clear = 1'b0;
        address = 8'hF5;
        #(2.0 * BIT);

        // Send a frame, then clear
        $display("Sending frame 0xF5");
        send_frame(8'hF5);
        #(2.0 * BIT);
        if (wake !== 1'b1) $display("  wake is %b after a correct frame", wake);
        clear = 1'b1;
        #(4.0 * PERIOD);
        clear = 1'b0;
        #(BIT);
        if (wake !== 1'b0) $display("  wake is %b after clear", wake);

        // Reset again mid-frame with unknown inputs
        $display("Resetting mid-frame with unknown inputs");
        fork
            send_frame(8'hF5);
            begin
                #(3.3 * BIT) rst_n = 1'b0;
                rx = 1'bx;
                clear = 1'bx;
                #(2.0 * PERIOD) rst_n = 1'b1;
                rx = 1'b0;
                clear = 1'b0;
            end
        join
        #(12.0 * BIT);

        running = 1'b0;
        $display("%0d looks at wake and ready", looks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
