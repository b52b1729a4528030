`timescale 1ns / 1ps

// Power-up of the SAR in Icarus, every register unknown, en held low
module tb_sar_reset;

    localparam real PERIOD = 50.0;
    localparam real SAMPLE_STEP = 5.0;
    localparam int CYCLES = 40;
    localparam int DUTS = 3;

    logic clk = 1'b0;
    logic en_driven;
    logic cmp_unknown;
    logic cmp_toggling = 1'b0;

    logic [4:0] code[DUTS];
    logic       cmp_clk[DUTS];
    logic       rep_en[DUTS];
    logic       done[DUTS];

    int unknown_outputs = 0;
    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;
    always #7.3 cmp_toggling = ~cmp_toggling;

    // en unknown until it is driven low, with cmp unknown and with cmp toggling
    sar unknown_cmp (.clk, .en(en_driven), .cmp(cmp_unknown), .code(code[0]), .cmp_clk(cmp_clk[0]),
                     .rep_en(rep_en[0]), .done(done[0]));
    sar toggling_cmp (.clk, .en(en_driven), .cmp(cmp_toggling), .code(code[1]), .cmp_clk(cmp_clk[1]),
                      .rep_en(rep_en[1]), .done(done[1]));

    // en tied low from time zero, where only the clock can clear the registers
    sar tied_low (.clk, .en(1'b0), .cmp(cmp_toggling), .code(code[2]), .cmp_clk(cmp_clk[2]),
                  .rep_en(rep_en[2]), .done(done[2]));

    task automatic check(input int index, input string name, input logic [4:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN dut %0d: %s is %b at %0t", index, name, value, $realtime);
        end else if (value != '0) begin
            failures++;
            $display("FAIL dut %0d: %s is %b at %0t, expected 0 in reset", index, name, value, $realtime);
        end
    endtask

    initial begin
        #3.0;
        en_driven = 1'b0;

        // the tied instance sees its first clock edge at PERIOD / 2
        #(PERIOD / 2 - 3.0 + 1.0);
        repeat (CYCLES * int'(PERIOD / SAMPLE_STEP)) begin
            for (int index = 0; index < DUTS; index++) begin
                check(index, "code", code[index]);
                check(index, "cmp_clk", 5'(cmp_clk[index]));
                check(index, "rep_en", 5'(rep_en[index]));
                check(index, "done", 5'(done[index]));
            end
            #(SAMPLE_STEP);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
