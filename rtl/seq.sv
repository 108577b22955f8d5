module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        idle,
    input  logic        auto_train,
    input  logic        retrain,
    input  logic [15:0] rate,
    input  logic [15:0] tau_ns,
    input  logic [15:0] settle_ns,
    input  logic [15:0] check_ns,
    input  logic [15:0] check_words,
    input  logic [15:0] timeout_us,
    input  logic [15:0] rx_word,
    input  logic        rx_valid,

    output logic        offset_start,
    input  logic        offset_done,
    input  logic [6:0]  offset_found0,
    input  logic [6:0]  offset_found180,
    input  logic        offset_range,

    output logic        vga_start,
    output logic        vga_lane3,
    input  logic        vga_done,
    input  logic [2:0]  vga_best_code,
    input  logic        vga_absent,
    input  logic        vga_timed_out,
    input  logic        vga_range,

    output logic        vref_start,
    input  logic        vref_done,
    input  logic [5:0]  vref_result,
    input  logic        vref_failed,

    output logic        check,
    input  logic [15:0] checked,
    input  logic [15:0] errors,

    output logic        abort,
    output logic        pd,
    output logic        clk_en,
    output logic        refsel,
    output logic        ctle_cal,
    output logic [3:0]  partner_prbs,
    output logic        trained,
    output logic [4:0]  state,
    output logic        incomplete,
    output logic [9:0]  flags,
    output logic [6:0]  trim0,
    output logic [6:0]  trim180,
    output logic [2:0]  vga1,
    output logic [2:0]  vga3,
    output logic [5:0]  vref
);

    localparam logic [4:0] S_OFF         = 5'd0;
    localparam logic [4:0] S_SETTLE      = 5'd1;
    localparam logic [4:0] S_PARK        = 5'd2;
    localparam logic [4:0] S_OFFSET      = 5'd3;
    localparam logic [4:0] S_VGA1_WAIT   = 5'd4;
    localparam logic [4:0] S_VGA1        = 5'd5;
    localparam logic [4:0] S_VGA3_WAIT   = 5'd6;
    localparam logic [4:0] S_VGA3        = 5'd7;
    localparam logic [4:0] S_PARK2       = 5'd8;
    localparam logic [4:0] S_OFFSET2     = 5'd9;
    localparam logic [4:0] S_VREF_WAIT   = 5'd10;
    localparam logic [4:0] S_VREF        = 5'd11;
    localparam logic [4:0] S_CHECK       = 5'd12;
    localparam logic [4:0] S_TRAINED     = 5'd13;
    localparam logic [4:0] S_IDLE        = 5'd14;
    localparam logic [4:0] S_WAKE_SETTLE = 5'd15;
    localparam logic [4:0] S_WAKE_LISTEN = 5'd16;
    localparam logic [4:0] S_WAKE_CHECK  = 5'd17;
    localparam logic [4:0] S_FAULT       = 5'd18;

    localparam int F_ABSENT1     = 0;
    localparam int F_TIMEOUT1    = 1;
    localparam int F_RANGE1      = 2;
    localparam int F_ABSENT3     = 3;
    localparam int F_TIMEOUT3    = 4;
    localparam int F_RANGE3      = 5;
    localparam int F_OFFSET      = 6;
    localparam int F_VREF        = 7;
    localparam int F_CHECK       = 8;
    localparam int F_WATCHDOG    = 9;

    localparam int DAC_SETTLE_NS = 24;
    localparam int ATTEMPTS      = 3;

    // time in the present state, 1/16 ns, and whole us for the watchdog
    logic [29:0] elapsed;
    logic [16:0] part_us;
    logic [16:0] part_next;
    logic [15:0] step_us;
    logic        fresh;
    logic [1:0]  attempts;
    logic        active_word;

    function automatic logic [29:0] q4(input logic [17:0] ns);
        return {8'b0, ns, 4'b0};
    endfunction

    assign part_next   = part_us + 17'(rate);
    assign active_word = rx_valid && rx_word != 16'h0000 && rx_word != 16'hffff;

    assign offset_start = fresh && (state == S_OFFSET || state == S_OFFSET2);
    assign vga_start    = fresh && (state == S_VGA1 || state == S_VGA3);
    assign vga_lane3    = state == S_VGA3;
    assign vref_start   = fresh && state == S_VREF;
    assign check        = state == S_WAKE_CHECK
                       || (state == S_CHECK && elapsed >= q4(18'(DAC_SETTLE_NS)));

    // engines run only inside their own steps, so leaving a step for idle or
    // retrain drops every code under trial
    assign abort = !(state == S_OFFSET || state == S_OFFSET2 || state == S_VGA1
                  || state == S_VGA3 || state == S_VREF);

    logic       step_timed;

    assign step_timed = state != S_OFF && state != S_TRAINED && state != S_IDLE && state != S_FAULT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_OFF;
            elapsed    <= '0;
            part_us    <= '0;
            step_us    <= '0;
            fresh      <= 1'b1;
            attempts   <= '0;
            incomplete <= 1'b1;
            flags      <= '0;
            trim0      <= 7'd64;
            trim180    <= 7'd64;
            vga1       <= '0;
            vga3       <= '0;
            vref       <= '0;
        end else begin
            fresh   <= 1'b0;
            elapsed <= elapsed > 30'h3fff_0000 ? elapsed : elapsed + 30'(rate);
            if (part_next >= 17'd16000) begin
                part_us <= part_next - 17'd16000;
                if (step_us != 16'hffff)
                    step_us <= step_us + 16'd1;
            end else begin
                part_us <= part_next;
            end

            if (idle && state != S_IDLE && !(state == S_OFF && !auto_train)) begin
                go(S_IDLE);
            end else if (retrain && state != S_IDLE) begin
                attempts <= '0;
                go(S_SETTLE);
            end else if (step_timed && step_us >= timeout_us) begin
                flags[F_WATCHDOG] <= 1'b1;
                go(S_FAULT);
            end else begin
                case (state)
                    S_OFF: if (auto_train)
                        go(S_SETTLE);

                    S_SETTLE: if (elapsed >= q4(18'(settle_ns)))
                        go(S_PARK);

                    S_PARK: begin
                        if (fresh) begin
                            flags      <= '0;
                            incomplete <= 1'b1;
                        end
                        if (elapsed >= q4({tau_ns, 2'b0}))
                            go(S_OFFSET);
                    end

                    S_OFFSET, S_OFFSET2: if (offset_done) begin
                        trim0   <= offset_found0;
                        trim180 <= offset_found180;
                        if (offset_range) begin
                            flags[F_OFFSET] <= 1'b1;
                            go(S_FAULT);
                        end else begin
                            go(state == S_OFFSET ? S_VGA1_WAIT : S_VREF_WAIT);
                        end
                    end

                    S_VGA1_WAIT, S_VGA3_WAIT, S_PARK2, S_VREF_WAIT:
                        if (elapsed >= q4({tau_ns, 2'b0}))
                            go(state + 5'd1);

                    S_VGA1: if (vga_done) begin
                        vga1 <= vga_best_code;
                        flags[F_ABSENT1]  <= vga_absent;
                        flags[F_TIMEOUT1] <= vga_timed_out;
                        flags[F_RANGE1]   <= vga_range;
                        go(vga_absent || vga_timed_out || vga_range ? S_FAULT : S_VGA3_WAIT);
                    end

                    S_VGA3: if (vga_done) begin
                        vga3 <= vga_best_code;
                        flags[F_ABSENT3]  <= vga_absent;
                        flags[F_TIMEOUT3] <= vga_timed_out;
                        flags[F_RANGE3]   <= vga_range;
                        go(vga_absent || vga_timed_out || vga_range ? S_FAULT : S_PARK2);
                    end

                    S_VREF: if (vref_done) begin
                        if (vref_failed) begin
                            flags[F_VREF] <= 1'b1;
                            go(S_FAULT);
                        end else begin
                            vref <= vref_result;
                            go(S_CHECK);
                        end
                    end

                    S_CHECK: if (check && checked > check_words) begin
                        if (errors == 0) begin
                            go(S_TRAINED);
                        end else if (attempts == 2'(ATTEMPTS - 1)) begin
                            flags[F_CHECK] <= 1'b1;
                            go(S_FAULT);
                        end else begin
                            attempts <= attempts + 2'd1;
                            go(S_PARK);
                        end
                    end

                    S_TRAINED: begin
                        incomplete <= 1'b0;
                        attempts   <= '0;
                    end

                    S_IDLE: if (!idle)
                        go(S_WAKE_SETTLE);

                    S_WAKE_SETTLE: if (elapsed >= q4(18'(settle_ns)))
                        go(incomplete ? S_PARK : S_WAKE_LISTEN);

                    // the partner may resume late, so the check waits for lane 2 to toggle
                    S_WAKE_LISTEN: if (active_word || elapsed >= q4({tau_ns, 2'b0}))
                        go(S_WAKE_CHECK);

                    S_WAKE_CHECK: if (elapsed >= q4(18'(check_ns))) begin
                        if (errors == 0 && checked > 16'd1) begin
                            go(S_TRAINED);
                        end else begin
                            attempts <= '0;
                            go(S_PARK);
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    task automatic go(input logic [4:0] target);
        state   <= target;
        elapsed <= '0;
        part_us <= '0;
        step_us <= '0;
        fresh   <= 1'b1;
    endtask

    // analog controls per state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd           <= 1'b1;
            clk_en       <= 1'b0;
            refsel       <= 1'b0;
            ctle_cal     <= 1'b0;
            partner_prbs <= 4'b0000;
            trained      <= 1'b0;
        end else begin
            pd       <= state == S_OFF || state == S_IDLE;
            clk_en   <= !(state == S_OFF || state == S_IDLE);
            ctle_cal <= state == S_VGA1_WAIT || state == S_VGA1 || state == S_VGA3_WAIT || state == S_VGA3;
            trained  <= state == S_TRAINED;

            case (state)
                S_SETTLE, S_PARK, S_OFFSET, S_PARK2, S_OFFSET2:
                    refsel <= 1'b0;
                S_VREF_WAIT, S_VREF, S_CHECK:
                    refsel <= 1'b1;
                S_WAKE_SETTLE:
                    refsel <= !incomplete;
                default: ;
            endcase

            case (state)
                S_VGA1_WAIT, S_VGA1:                      partner_prbs <= 4'b0001;
                S_VGA3_WAIT, S_VGA3:                      partner_prbs <= 4'b0100;
                S_VREF_WAIT, S_VREF, S_CHECK, S_TRAINED:  partner_prbs <= 4'b1111;
                S_WAKE_SETTLE, S_WAKE_LISTEN, S_WAKE_CHECK:
                    partner_prbs <= incomplete ? 4'b0000 : 4'b1111;
                // lane 2 parks while the neighbours keep their own traffic
                S_IDLE, S_FAULT:                          partner_prbs <= 4'b1101;
                default:                                  partner_prbs <= 4'b0000;
            endcase
        end
    end

endmodule
