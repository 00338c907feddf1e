// Model detector transfer

`timescale 1ns / 1ps

module transfer_tb;

    real  rf_dbm  = -200.0;
    logic carrier = 1'b0;
    logic clk     = 1'b1;
    logic rx;
    real  first, last, step;

    frontend front (.rf_dbm(rf_dbm), .carrier(carrier), .clk(clk), .ready(1'b1), .rx(rx));

    always #62.5 clk = ~clk;

    real released_ns;

    // Hold each level for 2 us, report rep - sig at the baseband gate, then the time it
    // takes to fall below the threshold once the carrier stops (-1 if it never does)
    initial begin
        if (!$value$plusargs("first=%f", first) || !$value$plusargs("last=%f", last)
            || !$value$plusargs("step=%f", step))
            $fatal(1, "transfer_tb: give +first=DBM +last=DBM +step=DB");
        if (!(step > 0.0) || last < first) $fatal(1, "transfer_tb: levels do not rise");
        #1000;
        for (real level = first; level <= last + 1.0e-9; level += step) begin
            rf_dbm  = level;
            carrier = 1'b1;
            #2000;
            $display("level_dbm %.3f output_mv %.6f", level, 1.0e3 * front.output_v);
            carrier = 1'b0;
            released_ns = -1.0;
            for (int elapsed = 1; elapsed <= 2000; elapsed++) begin
                #1;
                if (released_ns < 0.0 && front.output_v < front.threshold_v) released_ns = elapsed;
            end
            $display("release_dbm %.3f release_ns %.1f", level, released_ns);
        end
        $finish;
    end

endmodule
