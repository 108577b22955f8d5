module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic [15:0] status,
    input  logic [15:0] flags,
    input  logic [15:0] codes0,
    input  logic [15:0] codes1,
    output logic        auto_train,
    output logic        retrain,
    output logic [15:0] rate,
    output logic [15:0] tau_ns,
    output logic [15:0] settle_ns,
    output logic [15:0] check_ns,
    output logic [15:0] cal_words,
    output logic [15:0] floor,
    output logic [15:0] target,
    output logic [15:0] fraction,
    output logic [15:0] check_words,
    output logic [15:0] vref_start,
    output logic [15:0] timeout_us
);

    localparam logic [3:0] A_CTRL        = 4'd0;
    localparam logic [3:0] A_STATUS      = 4'd1;
    localparam logic [3:0] A_FLAGS       = 4'd2;
    localparam logic [3:0] A_RATE        = 4'd3;
    localparam logic [3:0] A_TAU         = 4'd4;
    localparam logic [3:0] A_SETTLE      = 4'd5;
    localparam logic [3:0] A_CHECK_NS    = 4'd6;
    localparam logic [3:0] A_CAL_WORDS   = 4'd7;
    localparam logic [3:0] A_FLOOR       = 4'd8;
    localparam logic [3:0] A_TARGET      = 4'd9;
    localparam logic [3:0] A_FRACTION    = 4'd10;
    localparam logic [3:0] A_CHECK_WORDS = 4'd11;
    localparam logic [3:0] A_VREF_START  = 4'd12;
    localparam logic [3:0] A_TIMEOUT     = 4'd13;
    localparam logic [3:0] A_CODES0      = 4'd14;
    localparam logic [3:0] A_CODES1      = 4'd15;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            auto_train  <= 1'b1;
            retrain     <= 1'b0;
            rate        <= 16'd16;
            tau_ns      <= 16'd66;
            settle_ns   <= 16'd50;
            check_ns    <= 16'd48;
            cal_words   <= 16'd40;
            floor       <= 16'd20;
            target      <= 16'd32;
            fraction    <= 16'd12;
            check_words <= 16'd128;
            vref_start  <= 16'd37;
            timeout_us  <= 16'd16;
        end else begin
            retrain <= reg_we && reg_addr == A_CTRL && reg_wdata[1];
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL:        auto_train  <= reg_wdata[0];
                    A_RATE:        rate        <= reg_wdata;
                    A_TAU:         tau_ns      <= reg_wdata;
                    A_SETTLE:      settle_ns   <= reg_wdata;
                    A_CHECK_NS:    check_ns    <= reg_wdata;
                    A_CAL_WORDS:   cal_words   <= reg_wdata;
                    A_FLOOR:       floor       <= reg_wdata;
                    A_TARGET:      target      <= reg_wdata;
                    A_FRACTION:    fraction    <= reg_wdata;
                    A_CHECK_WORDS: check_words <= reg_wdata;
                    A_VREF_START:  vref_start  <= reg_wdata;
                    A_TIMEOUT:     timeout_us  <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                A_CTRL:        reg_rdata <= {15'b0, auto_train};
                A_STATUS:      reg_rdata <= status;
                A_FLAGS:       reg_rdata <= flags;
                A_RATE:        reg_rdata <= rate;
                A_TAU:         reg_rdata <= tau_ns;
                A_SETTLE:      reg_rdata <= settle_ns;
                A_CHECK_NS:    reg_rdata <= check_ns;
                A_CAL_WORDS:   reg_rdata <= cal_words;
                A_FLOOR:       reg_rdata <= floor;
                A_TARGET:      reg_rdata <= target;
                A_FRACTION:    reg_rdata <= fraction;
                A_CHECK_WORDS: reg_rdata <= check_words;
                A_VREF_START:  reg_rdata <= vref_start;
                A_TIMEOUT:     reg_rdata <= timeout_us;
                A_CODES0:      reg_rdata <= codes0;
                default:       reg_rdata <= codes1;
            endcase
        end
    end

endmodule
