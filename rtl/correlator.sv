// Address correlator

`timescale 1ns / 1ps

module correlator #(
    parameter int ADDRESS_BITS = 8
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    rx,
    input  logic [ADDRESS_BITS-1:0] address,
    input  logic                    clear,
    input  logic                    en,
    output logic                    wake,
    output logic                    ready
);

    localparam int INDEX_BITS = $clog2(ADDRESS_BITS + 1);
    localparam logic [2:0] VOTE_PHASE = 3'd5;

    typedef enum logic [1:0] {
        IDLE,
        START,
        BITS,
        GAP
    } state_t;

    state_t                  state;
    logic [2:0]              phase;
    logic [INDEX_BITS-1:0]   bit_index;
    logic [ADDRESS_BITS-1:0] received;
    logic [ADDRESS_BITS-1:0] candidate;
    logic [1:0]              history;
    logic [1:0]              zero_count;
    logic [1:0]              reset_sync;
    logic [1:0]              clear_sync;
    logic [1:0]              enable_sync;
    logic                    reset_n;
    logic                    vote;
    logic                    last_bit;

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise clear
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) clear_sync <= 2'b00;
        else          clear_sync <= {clear_sync[0], clear};
    end

    // Synchronise en
    // ready also releases the comparator, so its first decision after en rises falls at least
    // one clock period after en, once the front end has settled from the step.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], en};
    end

    assign ready = enable_sync[1];

    // Vote over the current sample and the two before it
    assign vote      = (history[1] & history[0]) | (history[1] & rx) | (history[0] & rx);
    assign candidate = (received << 1) | vote;
    assign last_bit  = bit_index == INDEX_BITS'(ADDRESS_BITS - 1);

    // Keep the last two samples
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)    history <= 2'b00;
        else if (!ready) history <= 2'b00;
        else             history <= {history[0], rx};
    end

    // Track the frame
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            phase      <= 3'd0;
            bit_index  <= '0;
            received   <= '0;
            zero_count <= 2'd0;
        end else if (!ready) begin
            state <= IDLE;
        end else begin
            phase <= phase + 3'd1;

            case (state)
                // Take the first 1 as sample 0 of the start bit
                IDLE: begin
                    if (rx) begin
                        state <= START;
                        phase <= 3'd1;
                    end
                end

                START: begin
                    if (phase == VOTE_PHASE) begin
                        if (vote) state <= BITS;
                        else      state <= IDLE;
                        bit_index <= '0;
                    end
                end

                BITS: begin
                    if (phase == VOTE_PHASE) begin
                        received  <= candidate;
                        bit_index <= bit_index + 1'b1;
                        if (last_bit) begin
                            state      <= GAP;
                            zero_count <= 2'd0;
                        end
                    end
                end

                GAP: begin
                    if (rx)                       zero_count <= 2'd0;
                    else if (zero_count == 2'd2)  state      <= IDLE;
                    else                          zero_count <= zero_count + 2'd1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Set wake on a match, hold it until clear
    // The host must hold clear high until wake falls, which takes at most three clock
    // periods, because the synchroniser can miss a shorter pulse.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            wake <= 1'b0;
        else if (clear_sync[1])
            wake <= 1'b0;
        else if (state == BITS && phase == VOTE_PHASE && last_bit && candidate == address)
            wake <= 1'b1;
    end

endmodule
