`timescale 1ns / 1ps

// Self-checking bench of the SAR against a behavioural replica and comparator
module tb_sar;

    localparam real PERIOD = 50.0;
    localparam real SAMPLE_DELAY = 1.0;
    localparam real RESET_DELAY = 0.2;

    // search schedule, in rising clock edges after en rises
    localparam int SYNC_EDGES = 2;
    localparam int BIAS_CYCLES = 12;
    localparam int BIT_CYCLES = 10;
    localparam int BITS = 5;
    localparam int FIRST_TRIAL_EDGE = SYNC_EDGES + BIAS_CYCLES;
    localparam int PARK_EDGE = FIRST_TRIAL_EDGE + BITS * BIT_CYCLES;
    localparam int DONE_EDGE = PARK_EDGE + 1;
    localparam int HOLD_EDGES = 20;

    // replica current through R_rep, about 10% more a code
    localparam real VDD = 1.2;
    localparam real R_REP = 5.0e3;
    localparam real I_CODE0 = 4.0e-6;
    localparam real STEP = 1.1;

    // comparator
    // The smallest code step is 2 mV (code 0 to 1), so both margins sit well
    // inside half a step, and EDGE_MARGIN lies outside the offset while
    // FLIP_MARGIN lies inside it.
    localparam real OFFSET = 0.28e-3;
    localparam real EDGE_MARGIN = 0.6e-3;
    localparam real FLIP_MARGIN = 0.14e-3;
    localparam real CMP_DELAY = 20.0;

    typedef enum int {
        CODE,
        CMP_CLK,
        REP_EN,
        DONE,
        PARKED,
        ANSWERS,
        STROBES,
        STROBE_OFF,
        GLITCH,
        RESET
    } check_t;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       cmp_clk;
    logic       rep_en;
    logic       done;

    sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int          failures = 0;
    int          searches = 0;
    string       label = "power-up";
    logic [15:0] failed = '0;

    real        threshold_volts = 0.0;
    real        offset_volts = 0.0;
    logic       forcing = 1'b0;
    logic [4:0] forced_answers = '0;
    logic [4:0] answers;
    int         strobes = 0;

    logic    watching = 1'b0;
    realtime last_clock_rise = -1.0;
    realtime last_en_fall = -1.0;

    // Failure count, once per check and search
    task automatic fail(input check_t check, input string message);
        if (!failed[check]) begin
            failed[check] = 1'b1;
            failures++;
            $display("FAIL %s: %s", label, message);
        end
    endtask

    function automatic real replica_volts(input real position);
        return VDD - R_REP * I_CODE0 * STEP ** position;
    endfunction

    // Comparator with its output latch
    // The output is unknown from the strobe until the decision settles, so a
    // SAR that samples it early parks on an unknown code.
    always @(posedge cmp_clk) begin : comparator
        logic decision;
        if (!rep_en) begin
            fail(STROBE_OFF, $sformatf("cmp_clk rose at %0t with rep_en low", $realtime));
        end else begin
            if (forcing)
                decision = strobes < BITS ? forced_answers[BITS - 1 - strobes] : 1'b0;
            else if ($isunknown(code))
                decision = 1'bx;
            else
                decision = replica_volts(real'(code)) + offset_volts > threshold_volts;
            if (strobes < BITS) answers[BITS - 1 - strobes] = decision;
            strobes++;
            cmp = 1'bx;
            cmp <= #(CMP_DELAY) decision;
        end
    end

    // Outputs move only on a clock edge or on en falling
    always @(posedge clk) last_clock_rise = $realtime;
    always @(negedge en) last_en_fall = $realtime;

    always @(code or cmp_clk or rep_en or done)
        if (watching && $realtime != last_clock_rise && $realtime != last_en_fall)
            fail(GLITCH, $sformatf("outputs moved at %0t, away from a clock edge", $realtime));

    // Expected outputs after each edge
    function automatic logic [4:0] expected_code(input int edge_count);
        logic [4:0] value;
        int decided;
        value = '0;
        if (edge_count < FIRST_TRIAL_EDGE) return value;
        decided = (edge_count - FIRST_TRIAL_EDGE) / BIT_CYCLES;
        if (decided > BITS) decided = BITS;
        for (int bit_index = BITS - 1; bit_index >= BITS - decided; bit_index--)
            value[bit_index] = answers[bit_index];
        if (decided < BITS) value[BITS - 1 - decided] = 1'b1;
        return value;
    endfunction

    function automatic logic strobe_edge(input int edge_count);
        return edge_count > FIRST_TRIAL_EDGE && edge_count < PARK_EDGE
            && (edge_count - FIRST_TRIAL_EDGE) % BIT_CYCLES == BIT_CYCLES - 1;
    endfunction

    task automatic begin_search(input string name);
        label = name;
        failed = '0;
        answers = 'x;
        strobes = 0;
        searches++;
    endtask

    // Outputs at every edge from en's rise up to last_edge
    task automatic watch(input int last_edge);
        logic [4:0] wanted;
        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge clk);
            #(SAMPLE_DELAY);
            wanted = expected_code(edge_count);
            if (code !== wanted)
                fail(CODE, $sformatf("code %b after edge %0d, expected %b", code, edge_count, wanted));
            if (cmp_clk !== strobe_edge(edge_count))
                fail(CMP_CLK, $sformatf("cmp_clk %b after edge %0d", cmp_clk, edge_count));
            if (rep_en !== (edge_count > SYNC_EDGES && edge_count < PARK_EDGE))
                fail(REP_EN, $sformatf("rep_en %b after edge %0d", rep_en, edge_count));
            if (done !== (edge_count >= DONE_EDGE)) begin
                if (edge_count == DONE_EDGE && done === 1'b0)
                    fail(DONE, $sformatf("timeout, done still low after edge %0d", edge_count));
                else
                    fail(DONE, $sformatf("done %b after edge %0d", done, edge_count));
            end
            if (edge_count == DONE_EDGE && code !== answers)
                fail(PARKED, $sformatf("parked on %b, the answers give %b", code, answers));
        end
    endtask

    task automatic check_answers(input int ideal);
        if (strobes != BITS)
            fail(STROBES, $sformatf("%0d strobes, expected %0d", strobes, BITS));
        if (answers !== 5'(ideal))
            fail(ANSWERS, $sformatf("the comparator answered %b, the threshold gives %0d", answers, ideal));
    endtask

    task automatic drop_en;
        en = 1'b0;
        #(RESET_DELAY);
        if (code !== '0 || cmp_clk !== 1'b0 || rep_en !== 1'b0 || done !== 1'b0)
            fail(RESET, $sformatf("after en fell: code %b cmp_clk %b rep_en %b done %b",
                                  code, cmp_clk, rep_en, done));
    endtask

    // One whole search, en rising phase ns after a clock edge
    task automatic calibrate(input string name, input real threshold, input real offset, input int ideal,
                             input real phase);
        threshold_volts = threshold;
        offset_volts = offset;
        @(posedge clk);
        #(phase);
        begin_search(name);
        en = 1'b1;
        watch(DONE_EDGE + HOLD_EDGES);
        check_answers(ideal);
        drop_en();
        #(3 * PERIOD);
    endtask

    // A search cut by en falling cut_delay ns after the sample of edge
    // cut_edge, then en low for low_time ns and a whole search from there
    task automatic restart(input int cut_edge, input real cut_delay, input real low_time, input int first,
                           input int second);
        threshold_volts = replica_volts(first + 0.5);
        offset_volts = OFFSET;
        @(posedge clk);
        #(PERIOD / 3);
        begin_search($sformatf("cut after edge %0d", cut_edge));
        en = 1'b1;
        watch(cut_edge);
        #(cut_delay);
        drop_en();
        #(low_time - RESET_DELAY);

        threshold_volts = replica_volts(second + 0.5);
        begin_search($sformatf("restart after a cut at edge %0d, en low %.1f ns", cut_edge, low_time));
        en = 1'b1;
        watch(DONE_EDGE + HOLD_EDGES);
        check_answers(second);
        drop_en();
        #(3 * PERIOD);
    endtask

    real phases[8] = '{0.1, 49.9, 1.0, 7.0, 13.0, 24.9, 25.1, 42.0};
    int  run = 0;

    initial begin
        #(4 * PERIOD + SAMPLE_DELAY);
        if (code !== '0 || cmp_clk !== 1'b0 || rep_en !== 1'b0 || done !== 1'b0)
            fail(RESET, $sformatf("with en low from power-up: code %b cmp_clk %b rep_en %b done %b",
                                  code, cmp_clk, rep_en, done));
        watching = 1'b1;

        // threshold halfway between code k and k + 1, and beyond both ends
        for (int k = -1; k <= 31; k++) begin
            calibrate($sformatf("threshold above code %0d", k), replica_volts(k + 0.5),
                      run % 2 ? -OFFSET : OFFSET, k < 0 ? 0 : k, phases[run % 8]);
            run++;
        end

        // just above and just below each code's edge, outside the offset
        for (int k = 0; k <= 31; k++) begin
            calibrate($sformatf("threshold just above code %0d's edge", k), replica_volts(k) + EDGE_MARGIN,
                      run % 2 ? -OFFSET : OFFSET, k < 1 ? 0 : k - 1, phases[run % 8]);
            run++;
            calibrate($sformatf("threshold just below code %0d's edge", k), replica_volts(k) - EDGE_MARGIN,
                      run % 2 ? -OFFSET : OFFSET, k, phases[run % 8]);
            run++;
        end

        // inside the offset, so that the answer at code k goes the other way
        for (int k = 0; k <= 31; k++) begin
            calibrate($sformatf("flipped answer above code %0d's edge", k), replica_volts(k) + FLIP_MARGIN,
                      OFFSET, k, phases[run % 8]);
            run++;
            calibrate($sformatf("flipped answer below code %0d's edge", k), replica_volts(k) - FLIP_MARGIN,
                      -OFFSET, k < 1 ? 0 : k - 1, phases[run % 8]);
            run++;
        end

        // every sequence of answers, whatever the replica
        forcing = 1'b1;
        for (int pattern = 0; pattern < 32; pattern++) begin
            forced_answers = 5'(pattern);
            calibrate($sformatf("forced answers %b", 5'(pattern)), 0.0, 0.0, pattern, phases[run % 8]);
            run++;
        end
        forcing = 1'b0;

        // en falling in each phase of the search, for a glitch and for longer
        restart(1, 10.0, 3.0, 20, 3);
        restart(2, 30.0, 200.0, 7, 28);
        restart(5, 20.0, 100.0, 12, 12);
        restart(14, 5.0, 3.0, 31, 0);
        restart(23, 2.0, 3.0, 16, 15);
        restart(23, 30.0, 0.5, 15, 16);
        restart(24, 10.0, 1000.0, 0, 31);
        restart(30, 10.0, 0.5, 9, 22);
        restart(40, 17.0, 7.0, 25, 6);
        restart(63, 12.0, 3.0, 1, 30);
        restart(64, 12.0, 3.0, 18, 17);
        restart(65, 20.0, 150.0, 5, 26);
        restart(70, 40.0, 3.0, 29, 2);

        $display("%0d searches", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
