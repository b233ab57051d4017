`timescale 1ns / 1ps

module bist_tb;

    localparam int OPERATIONS = 1280;
    localparam int DONE_AFTER_LAST_OPERATION = 2;
    localparam int CYCLE_LIMIT = 1400;
    parameter int RETENTION_CYCLES = 100000;

    localparam int OPEN_BIT = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       done, fail, CE, WE;
    logic [4:0] ADDR;
    logic [7:0] DIN, DOUT;

    alpzet_bist bist (.clk, .rst_n, .start, .done, .fail, .CE, .WE, .ADDR, .DIN, .DOUT);

    // controller outputs reach the pins 1 ns after CLK, after the macro's 0.4 ns hold and well before its 0.8 ns setup
    real       pin_delay = 1.0;
    wire       routed_ce, routed_we;
    wire [4:0] routed_addr;
    wire [7:0] routed_din;

    assign #(pin_delay) routed_ce = CE;
    assign #(pin_delay) routed_we = WE;
    assign #(pin_delay) routed_addr = ADDR;
    assign #(pin_delay) routed_din = DIN;

    // separate pin nets, so that a force on the macro's inputs leaves the routed nets alone
    wire       pin_ce = routed_ce;
    wire       pin_we = routed_we;
    wire [4:0] pin_addr = routed_addr;
    wire [7:0] pin_din = routed_din;

    alpzet macro (.CLK(clk), .CE(pin_ce), .WE(pin_we), .ADDR(pin_addr), .DIN(pin_din), .DOUT);

    always #5 clk = ~clk;

    // faulty pin values; icarus evaluates a forced expression only once, so each force takes a whole net

    logic open_value;
    wire [4:0] addr_decoded = (routed_addr == 5'd12) ? 5'd13 : routed_addr;
    wire       din_and = routed_din[0] & routed_din[1];
    wire       din_or = routed_din[0] | routed_din[1];
    wire [7:0] din_bridged_and = {routed_din[7:2], din_and, din_and};
    wire [7:0] din_bridged_or = {routed_din[7:2], din_or, din_or};
    wire       dout_and = macro.read_data[3] & macro.read_data[4];
    wire       dout_or = macro.read_data[6] | macro.read_data[7];
    wire [7:0] dout_bridged_and = {macro.read_data[7:5], dout_and, dout_and, macro.read_data[2:0]};
    wire [7:0] dout_bridged_or = {dout_or, dout_or, macro.read_data[5:0]};
    wire [7:0] dout_open = {macro.read_data[7:OPEN_BIT + 1], open_value, macro.read_data[OPEN_BIT - 1:0]};

    // march c- reference

    logic       reference_write [OPERATIONS];
    logic [4:0] reference_address [OPERATIONS];
    logic [7:0] reference_data [OPERATIONS];
    int         reference_count;

    function automatic void add_operation(logic write, int address, logic [7:0] data);
        reference_write[reference_count] = write;
        reference_address[reference_count] = address[4:0];
        reference_data[reference_count] = data;
        reference_count++;
    endfunction

    localparam logic [31:0] BACKGROUNDS = 32'h0F_33_55_00;

    initial begin
        logic [7:0] zero, one;

        reference_count = 0;
        for (int b = 0; b < 4; b++) begin
            zero = BACKGROUNDS[8 * b +: 8];
            one = ~zero;
            for (int w = 0; w < 32; w++) add_operation(1, w, zero);
            for (int w = 0; w < 32; w++) begin add_operation(0, w, zero); add_operation(1, w, one); end
            for (int w = 0; w < 32; w++) begin add_operation(0, w, one); add_operation(1, w, zero); end
            for (int w = 31; w >= 0; w--) begin add_operation(0, w, zero); add_operation(1, w, one); end
            for (int w = 31; w >= 0; w--) begin add_operation(0, w, one); add_operation(1, w, zero); end
            for (int w = 0; w < 32; w++) add_operation(0, w, zero);
        end
    end

    // sequence scoreboard at the edge where the macro samples its inputs

    int  cycle = 0;
    int  operations;
    int  last_operation_cycle;
    int  sequence_mismatches = 0;
    int  unknown_compares = 0;
    bit  read_sampled = 0;
    bit  watching = 0;
    int  notes = 0;

    always @(posedge clk) begin
        cycle++;
        if (watching) begin
            if (read_sampled && $isunknown(DOUT)) begin
                unknown_compares++;
            end
            read_sampled = 0;

            if ($isunknown(bist.CE)) begin
                sequence_mismatches++;
                if (notes++ < 10) $display("note: CE unknown at cycle %0d", cycle);
            end else if (bist.CE) begin
                if (operations >= OPERATIONS) begin
                    sequence_mismatches++;
                    if (notes++ < 10) $display("note: operation %0d is past the end of the march", operations);
                end else if (bist.WE !== reference_write[operations]
                             || bist.ADDR !== reference_address[operations]
                             || (reference_write[operations] && bist.DIN !== reference_data[operations])) begin
                    sequence_mismatches++;
                    if (notes++ < 10) begin
                        $display("note: operation %0d is WE %b ADDR %0d DIN %h, expected WE %b ADDR %0d DIN %h",
                                 operations, bist.WE, bist.ADDR, bist.DIN, reference_write[operations],
                                 reference_address[operations], reference_data[operations]);
                    end
                end
                read_sampled = (bist.WE === 1'b0);
                last_operation_cycle = cycle;
                operations++;
            end
        end
    end

    // injected faults, applied to the storage while the clock is low, between accesses

    typedef enum {
        NO_FAULT, STUCK_AT, NO_RISE, NO_FALL, COUPLING, DECODER_ALSO, RETENTION, READ_DESTRUCTIVE
    } storage_fault_t;

    storage_fault_t storage_fault = NO_FAULT;
    int   victim_word, victim_bit;
    int   aggressor_word, aggressor_bit;
    logic stuck_value;
    logic aggressor_rises;
    logic victim_value;
    int   decoder_address;

    logic victim_before, aggressor_before;
    bit   written, read;
    int   written_address, read_address;
    int   cycles_since_write;
    int   fault_events;

    always @(posedge clk) begin
        written = (macro.CE === 1'b1 && macro.WE === 1'b1);
        read = (macro.CE === 1'b1 && macro.WE === 1'b0);
        written_address = macro.ADDR;
        read_address = macro.ADDR;
    end

    always @(negedge clk) begin
        case (storage_fault)
            STUCK_AT: macro.storage[victim_word][victim_bit] = stuck_value;
            NO_RISE: begin
                if (victim_before === 1'b0 && macro.storage[victim_word][victim_bit] === 1'b1) begin
                    macro.storage[victim_word][victim_bit] = 1'b0;
                end
            end
            NO_FALL: begin
                if (victim_before === 1'b1 && macro.storage[victim_word][victim_bit] === 1'b0) begin
                    macro.storage[victim_word][victim_bit] = 1'b1;
                end
            end
            COUPLING: begin
                if (aggressor_before === !aggressor_rises
                    && macro.storage[aggressor_word][aggressor_bit] === aggressor_rises) begin
                    macro.storage[victim_word][victim_bit] = victim_value;
                end
            end
            DECODER_ALSO: begin
                if (written && written_address == decoder_address) begin
                    macro.storage[victim_word] = macro.storage[decoder_address];
                end
            end
            RETENTION: begin
                if (written && written_address == victim_word) begin
                    cycles_since_write = 0;
                end else begin
                    cycles_since_write++;
                end
                if (macro.storage[victim_word][victim_bit] === 1'b1) begin
                    fault_events++;
                    if (cycles_since_write >= RETENTION_CYCLES) begin
                        macro.storage[victim_word][victim_bit] = 1'b0;
                    end
                end
            end
            READ_DESTRUCTIVE: begin
                if (read && read_address == victim_word) begin
                    fault_events++;
                    macro.storage[victim_word][victim_bit] = ~macro.storage[victim_word][victim_bit];
                end
            end
            default: ;
        endcase
        victim_before = macro.storage[victim_word][victim_bit];
        aggressor_before = macro.storage[aggressor_word][aggressor_bit];
        written = 0;
        read = 0;
    end

    // stuck-open cell: a read of its word leaves that bit of the sense output as it was

    bit   open_cell = 0;
    bit   open_held = 0;
    bit   other_read = 0;

    always @(posedge clk) begin
        if (open_held && macro.CE === 1'b1 && macro.WE === 1'b0 && macro.ADDR != victim_word[4:0]) begin
            other_read = 1;
        end
    end

    // the hold is forced while the clock is low, since a force at the read's edge races the controller's compare
    always @(negedge clk) begin
        if (open_held && other_read) begin
            release macro.DOUT;
            open_held = 0;
        end
        other_read = 0;
        if (open_cell && !open_held && macro.CE === 1'b1 && macro.WE === 1'b0 && macro.ADDR == victim_word[4:0]) begin
            open_value = macro.DOUT[OPEN_BIT];
            force macro.DOUT = dout_open;
            open_held = 1;
            fault_events++;
        end
    end

    // one march

    int  cases = 0;
    int  case_errors = 0;
    int  detected = 0;
    int  listed_misses = 0;
    int  timing_caught = 0;
    int  expected_violations = 0;
    int  expected_unknown_compares = 0;

    task automatic clear_model();
        for (int w = 0; w < 32; w++) macro.storage[w] = 8'bx;
        victim_before = 1'bx;
        aggressor_before = 1'bx;
        cycles_since_write = 0;
    endtask

    task automatic reset_controller();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic run_case(string name, bit expect_fail, string miss_reason = "", bit with_reset = 1,
                            bit expect_violations = 0);
        string outcome;
        string expected;
        string verdict;
        string note;
        string timing;
        int    violations;
        int    case_unknown_compares;
        int    violations_before = macro.timing_violations;
        bit    finished = 0;
        bit    cleared;
        int    start_cycle;
        int    done_cycle;
        int    mismatches_before = sequence_mismatches;
        int    unknown_before = unknown_compares;

        if (with_reset) begin
            reset_controller();
        end

        operations = 0;
        fault_events = 0;
        last_operation_cycle = -1;
        watching = 1;

        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1;
        start_cycle = cycle;
        cleared = (done === 1'b0 && fail === 1'b0);
        @(negedge clk);
        start = 1'b0;

        while (cycle - start_cycle < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                finished = 1;
                done_cycle = cycle;
                break;
            end
        end

        // an operation after done is counted by the scoreboard
        repeat (4) @(posedge clk);
        watching = 0;
        violations = macro.timing_violations - violations_before;
        case_unknown_compares = unknown_compares - unknown_before;

        // an unknown dout leaves fail low in simulation, so a march that compared one has no known result
        if (!finished) begin
            outcome = "hung";
        end else if (fail === 1'b1) begin
            outcome = "high";
        end else if (fail === 1'b0 && case_unknown_compares == 0) begin
            outcome = "low";
        end else begin
            outcome = "unknown";
        end

        if (expect_violations) begin
            expected = "unknown";
        end else begin
            expected = expect_fail ? "high" : "low";
        end
        verdict = (outcome == expected && (violations > 0) == expect_violations) ? "ok" : "ERROR";
        timing = "";
        if (expect_violations || violations > 0) begin
            timing = $sformatf("  timing violations %0d unknown compares %0d", violations, case_unknown_compares);
        end
        note = "";
        if (miss_reason != "") begin
            note = {"  listed miss: ", miss_reason};
        end

        // a listed miss must have met its fault, or it shows nothing
        if (miss_reason != "" && fault_events == 0) begin
            verdict = "ERROR";
            $display("note: the fault of %s never acted", name);
        end
        if (!cleared) begin
            verdict = "ERROR";
            $display("note: done or fail still set after start in %s", name);
        end

        cases++;
        if (verdict != "ok") begin
            case_errors++;
        end else if (expect_violations) begin
            timing_caught++;
        end else if (expect_fail) begin
            detected++;
        end else if (miss_reason != "") begin
            listed_misses++;
        end

        // the spoiled accesses of a timing case are its result, not errors
        if (expect_violations) begin
            expected_violations += violations;
            expected_unknown_compares += case_unknown_compares;
        end

        $display("case %-28s expect %-7s fail %-7s %s%s%s", name, expected, outcome, verdict, timing, note);
        if (operations != OPERATIONS) begin
            sequence_mismatches += (operations > OPERATIONS) ? 0 : OPERATIONS - operations;
            $display("note: %s issued %0d operations", name, operations);
        end
        if (finished && done_cycle - last_operation_cycle != DONE_AFTER_LAST_OPERATION) begin
            sequence_mismatches++;
            $display("note: done in %s came %0d cycles after the last operation", name,
                     done_cycle - last_operation_cycle);
        end

        if (sequence_mismatches != mismatches_before || unknown_compares != unknown_before) begin
            $display("note: %s added %0d sequence mismatches and %0d unknown compares", name,
                     sequence_mismatches - mismatches_before, unknown_compares - unknown_before);
        end
    endtask

    task automatic storage_case(string name, storage_fault_t fault, bit expect_fail, string miss_reason = "");
        clear_model();
        storage_fault = fault;
        run_case(name, expect_fail, miss_reason);
        storage_fault = NO_FAULT;
    endtask

    task automatic coupling_case(int aggressor, int victim, logic rises, logic value);
        string name;
        string transition = rises ? "up" : "down";
        aggressor_word = aggressor;
        aggressor_bit = 4;
        victim_word = victim;
        victim_bit = 1;
        aggressor_rises = rises;
        victim_value = value;
        name = $sformatf("coupling_w%0d%s_to_w%0d_%0d", aggressor, transition, victim, value);
        storage_case(name, COUPLING, 1);
    endtask

    task automatic timing_case(string name, real delay);
        clear_model();
        pin_delay = delay;
        run_case(name, 0, "", 1, 1);
        pin_delay = 1.0;
    endtask

    initial begin
        // clean model
        clear_model();
        run_case("clean", 0);

        // stuck-at
        victim_word = 7;
        victim_bit = 2;
        stuck_value = 1'b0;
        storage_case("stuck_at_0_w7_b2", STUCK_AT, 1);
        run_case("restart_after_fail", 0, "", 0);
        victim_word = 24;
        victim_bit = 5;
        stuck_value = 1'b1;
        storage_case("stuck_at_1_w24_b5", STUCK_AT, 1);

        // transition
        victim_word = 9;
        victim_bit = 0;
        storage_case("no_rise_w9_b0", NO_RISE, 1);
        victim_word = 30;
        victim_bit = 7;
        storage_case("no_fall_w30_b7", NO_FALL, 1);

        // idempotent coupling, aggressor below and above the victim
        coupling_case(3, 17, 1, 0);
        coupling_case(3, 17, 1, 1);
        coupling_case(3, 17, 0, 0);
        coupling_case(3, 17, 0, 1);
        coupling_case(26, 11, 1, 0);
        coupling_case(26, 11, 1, 1);
        coupling_case(26, 11, 0, 0);
        coupling_case(26, 11, 0, 1);

        // address decoder
        decoder_address = 5;
        victim_word = 22;
        storage_case("decoder_w5_also_w22", DECODER_ALSO, 1);
        clear_model();
        force macro.ADDR = addr_decoded;
        run_case("decoder_a12_reaches_w13", 1);
        release macro.ADDR;

        // bridged write data
        clear_model();
        force macro.DIN = din_bridged_and;
        run_case("din0_din1_and", 1);
        release macro.DIN;
        clear_model();
        force macro.DIN = din_bridged_or;
        run_case("din0_din1_or", 1);
        release macro.DIN;

        // bridged sense outputs
        clear_model();
        force macro.DOUT = dout_bridged_and;
        run_case("dout3_dout4_and", 1);
        release macro.DOUT;
        clear_model();
        force macro.DOUT = dout_bridged_or;
        run_case("dout6_dout7_or", 1);
        release macro.DOUT;

        // listed misses
        victim_word = 13;
        victim_bit = 6;
        storage_case("retention_w13_b6", RETENTION, 0,
                     "a stored 1 decays 1 ms (100,000 cycles) after its last write, and March C- has no wait element");
        victim_word = 18;
        victim_bit = 1;
        storage_case("deceptive_read_w18_b1", READ_DESTRUCTIVE, 0,
                     "a read returns the right value and flips the cell, and the word is written again before its next read");
        clear_model();
        victim_word = 10;
        open_cell = 1;
        run_case("stuck_open_w10_b3", 0,
                 "the sense output keeps the last read, which was of the same data in the neighbouring word");
        open_cell = 0;
        if (open_held) begin
            release macro.DOUT;
            open_held = 0;
        end

        // the same open cell at the first word of an element follows a read of other data
        clear_model();
        victim_word = 0;
        open_cell = 1;
        run_case("stuck_open_w0_b3", 1);
        open_cell = 0;
        if (open_held) begin
            release macro.DOUT;
            open_held = 0;
        end

        // inputs late into the setup window and early out of the hold window
        timing_case("late_inputs_9500ps", 9.5);
        timing_case("early_inputs_200ps", 0.2);

        unknown_compares -= expected_unknown_compares;
        $display("sequence_mismatches = %0d", sequence_mismatches);
        $display("unknown_compares = %0d", unknown_compares);
        $display("timing_violations = %0d", macro.timing_violations - expected_violations);
        $display("cases = %0d", cases);
        $display("detected = %0d", detected);
        $display("listed_misses = %0d", listed_misses);
        $display("timing_caught = %0d", timing_caught);
        $display("errors = %0d", case_errors + sequence_mismatches + unknown_compares
                                 + macro.timing_violations - expected_violations);
        $finish(0);
    end

endmodule
