`timescale 1ns / 1ps

module alpzet #(
    // DOUT is held 0.7 ns after CLK: its earliest change measured is 0.844 ns (extracted array at ff, 1.32 V, -20 C)
    parameter real DOUT_CHANGE_NS = 0.7,
    // DOUT is valid 4 ns after CLK, the access limit at the worst corner
    parameter real DOUT_VALID_NS  = 4.0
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

    always @(posedge CLK) begin
        if (CE === 1'b1 && WE === 1'b1) begin
            if (^ADDR === 1'bx) begin
                for (word = 0; word < WORDS; word = word + 1) begin
                    storage[word] <= 8'bx;
                end
            end else begin
                storage[ADDR] <= DIN;
            end
        end else if (CE === 1'b1 && WE === 1'b0) begin
            read_data <= #(DOUT_CHANGE_NS) 8'bx;
            read_data <= #(DOUT_VALID_NS) (^ADDR === 1'bx) ? 8'bx : storage[ADDR];
        end else if (CE !== 1'b0) begin
            // an unknown enable may have written or read, so the word and DOUT are both lost
            if (^ADDR === 1'bx || WE !== 1'b0) begin
                for (word = 0; word < WORDS; word = word + 1) begin
                    if (^ADDR === 1'bx || word[4:0] == ADDR) begin
                        storage[word] <= 8'bx;
                    end
                end
            end
            read_data <= #(DOUT_CHANGE_NS) 8'bx;
        end
    end

endmodule
