module vref_cal #(
    // the reference DAC settles within 20 ns of a code change
    parameter int FLUSH_WORDS = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,
    input  logic [5:0]  start_code,
    input  logic [15:0] words,
    input  logic        rx_valid,
    output logic        check,
    input  logic [15:0] checked,
    input  logic [15:0] errors,
    output logic        busy,
    output logic        done,
    output logic [5:0]  code,
    output logic [5:0]  result,
    output logic        failed
);

    typedef enum logic [2:0] {IDLE, FLUSH, CHECK, FIRST, SCAN, EDGE, NEXT} phase_t;

    phase_t      phase;
    phase_t      after;
    logic        high_edge;
    logic [4:0]  flushed;
    logic        passed;
    logic [5:0]  good;
    logic [5:0]  low_edge;

    // each edge lies between a failing and a passing code, with -1 and 64 as
    // the failing ends beyond the DAC
    logic signed [7:0] failing, passing;
    logic signed [7:0] middle;

    assign busy   = phase != IDLE;
    assign check  = phase == CHECK;
    assign middle = (failing + passing) >>> 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            after     <= IDLE;
            high_edge <= 1'b0;
            flushed   <= '0;
            passed    <= 1'b0;
            good      <= '0;
            low_edge  <= '0;
            failing   <= '0;
            passing   <= '0;
            code      <= '0;
            result    <= '0;
            failed    <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        code      <= start_code;
                        failed    <= 1'b0;
                        high_edge <= 1'b0;
                        flushed   <= '0;
                        after     <= FIRST;
                        phase     <= FLUSH;
                    end

                    FLUSH: if (rx_valid) begin
                        flushed <= flushed + 5'd1;
                        if (flushed == 5'(FLUSH_WORDS - 1))
                            phase <= CHECK;
                    end

                    CHECK: if (checked > words) begin
                        passed <= errors == 0;
                        phase  <= after;
                    end

                    // start code first, then a coarse scan
                    FIRST, SCAN: begin
                        flushed <= '0;
                        if (passed) begin
                            good    <= code;
                            failing <= -8'sd1;
                            passing <= 8'(code);
                            phase   <= NEXT;
                        end else if (phase == SCAN && code >= 6'd60) begin
                            failed <= 1'b1;
                            done   <= 1'b1;
                            phase  <= IDLE;
                        end else begin
                            code  <= phase == FIRST ? 6'd0 : code + 6'd4;
                            after <= SCAN;
                            phase <= FLUSH;
                        end
                    end

                    EDGE: begin
                        if (passed)
                            passing <= 8'(code);
                        else
                            failing <= 8'(code);
                        phase <= NEXT;
                    end

                    NEXT: begin
                        flushed <= '0;
                        if (failing - passing > 8'sd1 || passing - failing > 8'sd1) begin
                            code  <= 6'(middle);
                            after <= EDGE;
                            phase <= FLUSH;
                        end else if (!high_edge) begin
                            low_edge  <= 6'(passing);
                            high_edge <= 1'b1;
                            passing   <= 8'(good);
                            failing   <= 8'sd64;
                        end else begin
                            result <= 6'(({2'b0, low_edge} + 8'(passing)) >> 1);
                            done   <= 1'b1;
                            phase  <= IDLE;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
