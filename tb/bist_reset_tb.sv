`timescale 1ns / 1ps

module bist_reset_tb;

    localparam int CYCLES_AFTER_RESET = 20;
    localparam int CYCLES_BEFORE_SECOND_RESET = 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       done, fail, CE, WE;
    logic [4:0] ADDR;
    logic [7:0] DIN;
    logic [7:0] DOUT = 8'h00;

    alpzet_bist bist (.clk, .rst_n, .start, .done, .fail, .CE, .WE, .ADDR, .DIN, .DOUT);

    always #5 clk = ~clk;

    int samples = 0;
    int unknown_outputs = 0;
    int unknown_before_reset;

    function automatic int unknown_count();
        return $isunknown(done) + $isunknown(fail) + $isunknown(CE) + $isunknown(WE)
             + $isunknown(ADDR) + $isunknown(DIN);
    endfunction

    task automatic sample();
        int unknown = unknown_count();
        samples++;
        unknown_outputs += unknown;
        if (unknown != 0) begin
            $display("note: %0d outputs unknown at %0t ns", unknown, $time);
        end
    endtask

    task automatic sample_cycles(int count);
        repeat (count) begin
            @(posedge clk);
            #1;
            sample();
            @(negedge clk);
            #1;
            sample();
        end
    endtask

    // reset lands between clock edges, since it acts asynchronously
    task automatic pulse_reset();
        rst_n = 1'b0;
        #1;
        sample();
        sample_cycles(2);
        rst_n = 1'b1;
        #1;
        sample();
        sample_cycles(CYCLES_AFTER_RESET);
    endtask

    initial begin
        // power-up, before the first clock edge
        #2;
        unknown_before_reset = unknown_count();
        #1;
        pulse_reset();

        // again in the middle of a march
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (CYCLES_BEFORE_SECOND_RESET) @(posedge clk);
        #3;
        pulse_reset();

        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
