module vga_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start,
    input  logic       lane3,
    input  logic [8:0] floor,
    input  logic [8:0] target,
    input  logic [4:0] fraction,
    output logic       search_start,
    output logic [1:0] search_mode,
    input  logic       search_done,
    input  logic [6:0] found0,
    input  logic [6:0] found180,
    input  logic       range0,
    input  logic       range180,
    output logic       busy,
    output logic       done,
    output logic [2:0] code,
    output logic [2:0] best_code,
    output logic [8:0] off_reading,
    output logic [8:0] best_reading,
    output logic       absent,
    output logic       timed_out,
    output logic       out_of_range
);

    localparam logic [1:0] UPPER = 2'd1;
    localparam logic [1:0] LOWER = 2'd2;

    typedef enum logic [2:0] {IDLE, UPPER_START, UPPER_WAIT, LOWER_START, LOWER_WAIT, JUDGE} phase_t;

    phase_t     phase;
    logic [6:0] upper0, upper180;
    logic [8:0] reading;
    logic [8:0] reference;
    logic [7:0] span0, span180;
    logic [2:0] tie_last;
    logic [3:0] tie_sum;

    // threshold span of each slicer, summed over both, so offsets cancel
    assign span0   = found0 > upper0 ? 8'd0 : {1'b0, upper0} - {1'b0, found0};
    assign span180 = found180 > upper180 ? 8'd0 : {1'b0, upper180} - {1'b0, found180};
    assign reading = {1'b0, span0} + {1'b0, span180};

    // equal readings on neighbouring codes: keep the middle of the run
    assign tie_sum = {1'b0, best_code} + {1'b0, tie_last};

    assign busy         = phase != IDLE;
    assign search_start = phase == UPPER_START || phase == LOWER_START;
    assign search_mode  = phase == LOWER_START ? LOWER : UPPER;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            code         <= '0;
            best_code    <= '0;
            off_reading  <= '0;
            reference    <= '0;
            best_reading <= '0;
            tie_last     <= '0;
            upper0       <= '0;
            upper180     <= '0;
            absent       <= 1'b0;
            timed_out    <= 1'b0;
            out_of_range <= 1'b0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
                code  <= '0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase        <= UPPER_START;
                        code         <= '0;
                        absent       <= 1'b0;
                        timed_out    <= 1'b0;
                        out_of_range <= 1'b0;
                    end

                    UPPER_START: phase <= UPPER_WAIT;

                    UPPER_WAIT: if (search_done) begin
                        upper0   <= found0;
                        upper180 <= found180;
                        if (range0 || range180)
                            out_of_range <= 1'b1;
                        phase <= LOWER_START;
                    end

                    LOWER_START: phase <= LOWER_WAIT;

                    LOWER_WAIT: if (search_done) begin
                        if (range0 || range180)
                            out_of_range <= 1'b1;
                        if (code == 3'd0) begin
                            off_reading  <= reading;
                            // lane 1's off reading scales TARGET for both lanes, because it follows
                            // the chain's gain as the victim does while the board's coupling holds
                            if (!lane3)
                                reference <= reading;
                            best_reading <= reading;
                            best_code    <= '0;
                            tie_last     <= '0;
                        end else if (reading < best_reading) begin
                            best_reading <= reading;
                            best_code    <= code;
                            tie_last     <= code;
                        end else if (reading == best_reading && best_code != 3'd0
                                && code == tie_last + 3'd1) begin
                            tie_last <= code;
                        end
                        if (code == 3'd0 && reading < floor) begin
                            absent <= 1'b1;
                            phase  <= JUDGE;
                        end else if (code == 3'd7) begin
                            phase <= JUDGE;
                        end else begin
                            code  <= code + 3'd1;
                            phase <= UPPER_START;
                        end
                    end

                    JUDGE: begin
                        if (!absent && (18'({best_reading, 6'b0}) > 18'(reference) * 18'(target)
                                || 14'({best_reading, 4'b0}) > 14'(off_reading) * 14'(fraction)))
                            timed_out <= 1'b1;
                        best_code <= tie_sum[3:1];
                        code  <= '0;
                        phase <= IDLE;
                        done  <= 1'b1;
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
