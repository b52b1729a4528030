`timescale 1ns / 1ps

// Start-up search for the aux bias code. Once en has been synchronised we let
// the bias settle, then try each code bit from the MSB, give the DAC and the
// replica nine cycles and strobe the comparator in the tenth. A bit is kept
// while the replica voltage is still above the reference (cmp high), and the
// final code is parked with the replica off and done raised.
module sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cmp_clk,
    output logic       rep_en,
    output logic       done
);

    localparam int BIAS_CYCLES = 12;
    localparam int BIT_CYCLES = 10;

    typedef enum logic [1:0] {
        BIAS,
        SEARCH,
        PARK
    } state_t;

    state_t     state;
    logic [3:0] timer;
    logic [4:0] trial;
    logic       en_meta;
    logic       run;

    // Enable synchroniser
    // en is asynchronous to clk. Its fall clears both stages at once, and its
    // rise reaches run only after two clock edges, so the search below always
    // leaves reset cleanly and a metastable first stage never reaches it.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            run     <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            run     <= en_meta;
        end
    end

    // Search
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state   <= BIAS;
            timer   <= '0;
            trial   <= '0;
            code    <= '0;
            cmp_clk <= 1'b0;
            rep_en  <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)
                BIAS: begin
                    rep_en <= 1'b1;
                    timer  <= timer + 4'd1;
                    if (timer == 4'(BIAS_CYCLES - 1)) begin
                        state <= SEARCH;
                        timer <= '0;
                        trial <= 5'b10000;
                        code  <= 5'b10000;
                    end
                end

                SEARCH: begin
                    timer   <= timer + 4'd1;
                    cmp_clk <= timer == 4'(BIT_CYCLES - 2);
                    if (timer == 4'(BIT_CYCLES - 1)) begin
                        timer <= '0;
                        code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            state  <= PARK;
                            rep_en <= 1'b0;
                        end
                    end
                end

                default: done <= 1'b1;
            endcase
        end
    end

endmodule
