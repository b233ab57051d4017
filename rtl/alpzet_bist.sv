module alpzet_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       done,
    output logic       fail,
    output logic       CE,
    output logic       WE,
    output logic [4:0] ADDR,
    output logic [7:0] DIN,
    input  logic [7:0] DOUT
);

    localparam logic [4:0] LAST_WORD = 5'd31;
    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [1:0] LAST_BACKGROUND = 2'd3;

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

    state_t     state;
    logic [1:0] background;
    logic [2:0] element;
    logic       second;
    logic [4:0] word;
    logic [7:0] expected;
    logic [7:0] check_value;
    logic       read_issued;

    // march c-: w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0
    logic two_ops, descending, op_is_read, op_data_one;

    always_comb begin
        two_ops     = (element != 3'd0) && (element != LAST_ELEMENT);
        descending  = (element == 3'd3) || (element == 3'd4);
        op_is_read  = (element != 3'd0) && !second;
        op_data_one = second ? (element == 3'd1 || element == 3'd3)
                             : (element == 3'd2 || element == 3'd4);
    end

    logic [7:0] pattern;

    always_comb begin
        case (background)
            2'd0:    pattern = 8'h00;
            2'd1:    pattern = 8'h55;
            2'd2:    pattern = 8'h33;
            default: pattern = 8'h0F;
        endcase
    end

    logic last_word, last_element, reads_in_flight;

    always_comb begin
        last_word    = descending ? (word == 5'd0) : (word == LAST_WORD);
        last_element = element == LAST_ELEMENT;
    end

    assign reads_in_flight = (CE && !WE) || read_issued;

    // sequence counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            background <= 2'd0;
            element    <= 3'd0;
            second     <= 1'b0;
            word       <= 5'd0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state      <= RUN;
                        background <= 2'd0;
                        element    <= 3'd0;
                        second     <= 1'b0;
                        word       <= 5'd0;
                    end
                end
                RUN: begin
                    if (two_ops && !second) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        if (!last_word) begin
                            word <= descending ? word - 5'd1 : word + 5'd1;
                        end else if (!last_element) begin
                            element <= element + 3'd1;
                            word    <= (element == 3'd2 || element == 3'd3) ? LAST_WORD : 5'd0;
                        end else begin
                            element <= 3'd0;
                            word    <= 5'd0;
                            if (background == LAST_BACKGROUND) begin
                                state <= DRAIN;
                            end else begin
                                background <= background + 2'd1;
                            end
                        end
                    end
                end
                DRAIN: begin
                    if (!reads_in_flight) begin
                        state <= FINISHED;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // macro inputs, registered so that they change only after the clock edge

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            CE       <= 1'b0;
            WE       <= 1'b0;
            ADDR     <= 5'd0;
            DIN      <= 8'h00;
            expected <= 8'h00;
        end else if (state == RUN) begin
            CE       <= 1'b1;
            WE       <= !op_is_read;
            ADDR     <= word;
            DIN      <= op_data_one ? ~pattern : pattern;
            expected <= op_data_one ? ~pattern : pattern;
        end else begin
            CE <= 1'b0;
            WE <= 1'b0;
        end
    end

    // dout of a read set up at edge k is sampled at edge k + 2, one cycle after the macro's own

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_issued <= 1'b0;
            check_value <= 8'h00;
            fail        <= 1'b0;
            done        <= 1'b0;
        end else begin
            read_issued <= CE && !WE;
            check_value <= expected;
            if ((state == IDLE || state == FINISHED) && start) begin
                fail <= 1'b0;
                done <= 1'b0;
            end else begin
                if (read_issued && DOUT != check_value) begin
                    fail <= 1'b1;
                end
                if (state == DRAIN && !reads_in_flight) begin
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
