module offset_cal #(
    parameter int FLUSH_WORDS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic [15:0] words,
    input  logic [15:0] rx_word,
    input  logic        rx_valid,
    output logic        busy,
    output logic        done,
    output logic [6:0]  trial0,
    output logic [6:0]  trial180,
    output logic [6:0]  found0,
    output logic [6:0]  found180,
    output logic        range0,
    output logic        range180
);

    localparam logic [1:0] BALANCE = 2'd0;
    localparam logic [1:0] UPPER   = 2'd1;
    localparam logic [1:0] LOWER   = 2'd2;

    typedef enum logic [1:0] {IDLE, FLUSH, COUNT, DECIDE} phase_t;

    phase_t      phase;
    logic [1:0]  search;
    logic [2:0]  bit_index;
    logic [6:0]  kept0, kept180;
    logic [15:0] counted;
    logic [19:0] ones0, ones180;
    logic [19:0] samples;
    logic        keep0, keep180;
    logic [6:0]  last0, last180;
    logic [3:0]  word_ones0, word_ones180;

    always_comb begin
        word_ones0   = '0;
        word_ones180 = '0;
        for (int i = 0; i < 8; i++) begin
            word_ones0   = word_ones0 + rx_word[2 * i];
            word_ones180 = word_ones180 + rx_word[2 * i + 1];
        end
    end

    assign trial0   = kept0 | (7'd1 << bit_index);
    assign trial180 = kept180 | (7'd1 << bit_index);
    assign last0    = keep0 ? trial0 : kept0;
    assign last180  = keep180 ? trial180 : kept180;
    assign samples  = {1'b0, words, 3'b0};

    // a bit is kept while the threshold still sits below the quantity searched
    always_comb begin
        case (search)
            UPPER: begin
                keep0   = ones0 != 0;
                keep180 = ones180 != 0;
            end
            LOWER: begin
                keep0   = ones0 == samples;
                keep180 = ones180 == samples;
            end
            default: begin
                keep0   = {ones0, 1'b0} > {1'b0, samples};
                keep180 = {ones180, 1'b0} > {1'b0, samples};
            end
        endcase
    end

    assign busy = phase != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            search    <= BALANCE;
            bit_index <= 3'd6;
            kept0     <= '0;
            kept180   <= '0;
            counted   <= '0;
            ones0     <= '0;
            ones180   <= '0;
            done      <= 1'b0;
            found0    <= 7'd64;
            found180  <= 7'd64;
            range0    <= 1'b0;
            range180  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase     <= FLUSH;
                        search    <= mode;
                        bit_index <= 3'd6;
                        kept0     <= '0;
                        kept180   <= '0;
                        counted   <= '0;
                    end

                    FLUSH: if (rx_valid) begin
                        if (counted == FLUSH_WORDS - 1) begin
                            phase   <= COUNT;
                            counted <= '0;
                            ones0   <= '0;
                            ones180 <= '0;
                        end else begin
                            counted <= counted + 16'd1;
                        end
                    end

                    COUNT: if (rx_valid) begin
                        ones0   <= ones0 + 20'(word_ones0);
                        ones180 <= ones180 + 20'(word_ones180);
                        counted <= counted + 16'd1;
                        if (counted + 16'd1 >= words)
                            phase <= DECIDE;
                    end

                    DECIDE: begin
                        kept0   <= last0;
                        kept180 <= last180;
                        counted <= '0;
                        if (bit_index == 0) begin
                            phase    <= IDLE;
                            done     <= 1'b1;
                            found0   <= result(last0, search);
                            found180 <= result(last180, search);
                            range0   <= at_end(last0);
                            range180 <= at_end(last180);
                        end else begin
                            phase     <= FLUSH;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                endcase
            end
        end
    end

    function automatic logic [6:0] result(input logic [6:0] code, input logic [1:0] kind);
        if (kind == UPPER && code != 7'd127)
            return code + 7'd1;
        return code;
    endfunction

    function automatic logic at_end(input logic [6:0] code);
        return code == 7'd0 || code == 7'd127;
    endfunction

endmodule
