`timescale 1ns / 1ps

// Search run against a replica that trips between a threshold code and the next
module tb_sar_search;

    localparam real PERIOD = 50.0;
    localparam real VDD = 1.2;
    localparam real R_REP = 5.0e3;
    localparam real I_CODE0 = 20.0e-6;
    localparam real STEP = 1.12;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       cmp_clk;
    logic       rep_en;
    logic       done;

    real threshold_volts;
    real start;
    int  cycles;
    int  misses = 0;

    sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) if (en && !done) cycles++;

    function automatic real replica_volts(input logic [4:0] trial);
        return VDD - R_REP * I_CODE0 * STEP ** real'(trial);
    endfunction

    // Comparator with its output latch
    // The reference sits half a code above the threshold code, as in the
    // replica block, so the search must land exactly on it.
    always @(posedge cmp_clk) cmp <= #2 replica_volts(code) > threshold_volts;

    task automatic search(input int threshold, input real phase);
        threshold_volts = VDD - R_REP * I_CODE0 * STEP ** (threshold + 0.5);
        en = 1'b0;
        #(3 * PERIOD);
        @(posedge clk);
        #(phase);
        en = 1'b1;
        start = $realtime;
        cycles = 0;
        @(posedge done);
        $display("threshold %2d  code %2d  cycles %0d  time %.3f us  %s", threshold, code, cycles,
                 ($realtime - start) / 1000.0, code == threshold ? "ok" : "MISS");
        if (code != threshold) misses++;
        #(4 * PERIOD);
        if (code != threshold || !done || rep_en || cmp_clk) begin
            $display("threshold %2d  parked state lost", threshold);
            misses++;
        end
    endtask

    initial begin
        #(2 * PERIOD);
        search(0, 10.0);
        search(31, 40.0);
        search(1, 25.0);
        search(15, 49.0);
        search(16, 1.0);
        search(21, 17.0);
        search(30, 33.0);
        $display("misses %0d", misses);
        if (misses != 0) $fatal(1, "search missed");
        $finish;
    end

endmodule
