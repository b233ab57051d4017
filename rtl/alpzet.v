`timescale 1ns / 1ps

module alpzet #(
    // DOUT is held 0.7 ns after CLK: its earliest change measured is 0.844 ns (extracted array at ff, 1.32 V, -20 C)
    parameter real DOUT_CHANGE_NS = 0.7,
    // DOUT is valid 4 ns after CLK, the access limit at the worst corner
    parameter real DOUT_VALID_NS  = 4.0,
    // CE, WE, ADDR and DIN around CLK rising
    parameter real SETUP_NS       = 0.8,
    parameter real HOLD_NS        = 0.4
) (
`ifdef USE_POWER_PINS
    inout        VDD,
    inout        VSS,
`endif
    input        CLK,
    input        CE,
    input        WE,
    input  [4:0] ADDR,
    input  [7:0] DIN,
    output [7:0] DOUT
);

    localparam WORDS = 32;
    localparam NOTE_LIMIT = 4;

    reg [7:0] storage [0:WORDS-1];
    reg [7:0] read_data;
    integer   word;

    initial begin
        for (word = 0; word < WORDS; word = word + 1) begin
            storage[word] = 8'bx;
        end
        read_data = 8'bx;
    end

    assign DOUT = read_data;

    // input timing

    integer timing_violations = 0;
    reg     clocked = 1'b0;
    real    clock_rose;
    real    ce_changed = -1.0e9;
    real    we_changed = -1.0e9;
    real    addr_changed = -1.0e9;
    real    din_changed = -1.0e9;

    reg       sampled_ce, sampled_we;
    reg [4:0] sampled_addr;
    reg [7:0] sampled_din;

    task report;
        input [8*5-1:0] kind;
        input [8*4-1:0] name;
        input real      offset;
        begin
            timing_violations = timing_violations + 1;
            if (timing_violations <= NOTE_LIMIT) begin
                $display("note: alpzet %0s violation, %0s moved %0.3f ns %0s CLK at %0.3f ns", kind, name,
                         offset < 0.0 ? -offset : offset, offset < 0.0 ? "before" : "after", clock_rose);
            end
            if (timing_violations == NOTE_LIMIT) begin
                $display("note: alpzet prints no further timing violations but still counts them");
            end
        end
    endtask

    // a change in the hold window spoils the access already made
    // the writes are nonblocking, so they land after those of the same edge
    task spoil_words;
        begin
            for (word = 0; word < WORDS; word = word + 1) begin
                if (^sampled_addr === 1'bx || word[4:0] == sampled_addr) begin
                    storage[word] <= 8'bx;
                end
            end
        end
    endtask

    // the override at DOUT_VALID_NS is queued after the read's own assignment for that time, so it lands last
    task spoil_read;
        real elapsed;
        begin
            elapsed = $realtime - clock_rose;
            read_data <= #(elapsed < DOUT_CHANGE_NS ? DOUT_CHANGE_NS - elapsed : 0.0) 8'bx;
            if (elapsed < DOUT_VALID_NS) begin
                read_data <= #(DOUT_VALID_NS - elapsed) 8'bx;
            end
        end
    endtask

    always @(CE) begin
        if (clocked && $realtime - clock_rose < HOLD_NS) begin
            report("hold", "CE", $realtime - clock_rose);
            if (sampled_we !== 1'b0 || WE !== 1'b0) begin
                spoil_words;
            end
            sampled_ce = 1'bx;
            spoil_read;
        end
        ce_changed = $realtime;
    end

    always @(WE) begin
        if (clocked && $realtime - clock_rose < HOLD_NS && (sampled_ce !== 1'b0 || CE !== 1'b0)) begin
            report("hold", "WE", $realtime - clock_rose);
            sampled_we = 1'bx;
            spoil_words;
            spoil_read;
        end
        we_changed = $realtime;
    end

    always @(ADDR) begin
        if (clocked && $realtime - clock_rose < HOLD_NS && (sampled_ce !== 1'b0 || CE !== 1'b0)) begin
            report("hold", "ADDR", $realtime - clock_rose);
            sampled_addr = 5'bx;
            if (sampled_we !== 1'b0) begin
                spoil_words;
            end
            if (sampled_we !== 1'b1) begin
                spoil_read;
            end
        end
        addr_changed = $realtime;
    end

    always @(DIN) begin
        if (clocked && $realtime - clock_rose < HOLD_NS && sampled_ce !== 1'b0 && sampled_we !== 1'b0) begin
            report("hold", "DIN", $realtime - clock_rose);
            sampled_din = 8'bx;
            spoil_words;
        end
        din_changed = $realtime;
    end

    // sampled inputs, unknown where a setup was missed, then the access

    always @(posedge CLK) begin
        clock_rose = $realtime;
        sampled_ce = CE;
        sampled_we = WE;
        sampled_addr = ADDR;
        sampled_din = DIN;

        if ($realtime - ce_changed < SETUP_NS) begin
            report("setup", "CE", ce_changed - $realtime);
            sampled_ce = 1'bx;
        end
        if ($realtime - we_changed < SETUP_NS && sampled_ce !== 1'b0) begin
            report("setup", "WE", we_changed - $realtime);
            sampled_we = 1'bx;
        end
        if ($realtime - addr_changed < SETUP_NS && sampled_ce !== 1'b0) begin
            report("setup", "ADDR", addr_changed - $realtime);
            sampled_addr = 5'bx;
        end
        if ($realtime - din_changed < SETUP_NS && sampled_ce !== 1'b0 && sampled_we !== 1'b0) begin
            report("setup", "DIN", din_changed - $realtime);
            sampled_din = 8'bx;
        end
        clocked = 1'b1;

        // access
        if (sampled_ce === 1'b1 && sampled_we === 1'b1) begin
            if (^sampled_addr === 1'bx) begin
                for (word = 0; word < WORDS; word = word + 1) begin
                    storage[word] <= 8'bx;
                end
            end else begin
                storage[sampled_addr] <= sampled_din;
            end
        end else if (sampled_ce === 1'b1 && sampled_we === 1'b0) begin
            read_data <= #(DOUT_CHANGE_NS) 8'bx;
            read_data <= #(DOUT_VALID_NS) (^sampled_addr === 1'bx) ? 8'bx : storage[sampled_addr];
        end else if (sampled_ce !== 1'b0) begin
            // an unknown enable may have written or read, so the word and DOUT are both lost
            if (^sampled_addr === 1'bx || sampled_we !== 1'b0) begin
                for (word = 0; word < WORDS; word = word + 1) begin
                    if (^sampled_addr === 1'bx || word[4:0] == sampled_addr) begin
                        storage[word] <= 8'bx;
                    end
                end
            end
            read_data <= #(DOUT_CHANGE_NS) 8'bx;
        end
    end

endmodule
