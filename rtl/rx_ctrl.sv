module rx_ctrl (
    input  logic        clk_2g,
    input  logic        clk_1g,
    input  logic        rst_n,
    input  logic [7:0]  din,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    input  logic        idle,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        pd,
    output logic        clk_en,
    output logic        refsel,
    output logic        ctle_cal,
    output logic [5:0]  vref,
    output logic [2:0]  vga1,
    output logic [2:0]  vga3,
    output logic [6:0]  trim0,
    output logic [6:0]  trim180,
    output logic [3:0]  partner_prbs,
    output logic        trained,
    output logic        fault
);

    logic        auto_train, retrain;
    logic [15:0] rate, tau_ns, settle_ns, check_ns, cal_words;
    logic [15:0] floor, target, fraction, check_words, vref_start, timeout_us;

    logic        abort;
    logic [4:0]  state;
    logic        incomplete;
    logic [9:0]  flags;
    logic [6:0]  trim0_kept, trim180_kept;
    logic [2:0]  vga1_kept, vga3_kept;
    logic [5:0]  vref_kept;

    logic        offset_start, seq_offset_start, offset_busy, offset_done;
    logic [1:0]  offset_mode;
    logic [6:0]  trial0, trial180, found0, found180;
    logic        range0, range180;

    logic        vga_start, vga_lane3, vga_busy, vga_done;
    logic        search_start;
    logic [1:0]  search_mode;
    logic [2:0]  vga_code, vga_best_code;
    logic [8:0]  off_reading, best_reading;
    logic        vga_absent, vga_timed_out, vga_range;

    logic        vref_begin, vref_busy, vref_done, vref_failed;
    logic [5:0]  vref_code, vref_result;
    logic        vref_check, seq_check;

    logic [15:0] checked, errors, pattern;

    deser u_deser (
        .clk_2g, .clk_1g, .rst_n, .din, .rx_word, .rx_valid
    );

    prbs7 u_prbs7 (
        .clk(clk_1g), .rst_n,
        .check(seq_check || vref_check),
        .rx_word, .rx_valid, .pattern, .checked, .errors
    );

    // one trim search serves the offset steps and the residual thresholds
    assign offset_start = seq_offset_start || search_start;
    assign offset_mode  = vga_busy ? search_mode : 2'd0;

    offset_cal u_offset_cal (
        .clk(clk_1g), .rst_n, .abort,
        .start(offset_start), .mode(offset_mode), .words(cal_words),
        .rx_word, .rx_valid,
        .busy(offset_busy), .done(offset_done),
        .trial0, .trial180, .found0, .found180, .range0, .range180
    );

    vga_cal u_vga_cal (
        .clk(clk_1g), .rst_n, .abort, .start(vga_start), .lane3(vga_lane3),
        .floor(floor[8:0]), .target(target[8:0]), .fraction(fraction[4:0]),
        .search_start, .search_mode, .search_done(offset_done),
        .found0, .found180, .range0, .range180,
        .busy(vga_busy), .done(vga_done), .code(vga_code), .best_code(vga_best_code),
        .off_reading, .best_reading,
        .absent(vga_absent), .timed_out(vga_timed_out), .out_of_range(vga_range)
    );

    vref_cal u_vref_cal (
        .clk(clk_1g), .rst_n, .abort, .start(vref_begin),
        .start_code(vref_start[5:0]), .words(check_words), .rx_valid,
        .check(vref_check), .checked, .errors,
        .busy(vref_busy), .done(vref_done), .code(vref_code),
        .result(vref_result), .failed(vref_failed)
    );

    seq u_seq (
        .clk(clk_1g), .rst_n, .idle, .auto_train, .retrain,
        .rate, .tau_ns, .settle_ns, .check_ns, .check_words, .timeout_us,
        .rx_word, .rx_valid,
        .offset_start(seq_offset_start), .offset_done,
        .offset_found0(found0), .offset_found180(found180),
        .offset_range(range0 || range180),
        .vga_start, .vga_lane3, .vga_done, .vga_best_code,
        .vga_absent, .vga_timed_out, .vga_range,
        .vref_start(vref_begin), .vref_done, .vref_result, .vref_failed,
        .check(seq_check), .checked, .errors,
        .abort, .pd, .clk_en, .refsel, .ctle_cal, .partner_prbs, .trained,
        .state, .incomplete, .flags,
        .trim0(trim0_kept), .trim180(trim180_kept),
        .vga1(vga1_kept), .vga3(vga3_kept), .vref(vref_kept)
    );

    regs u_regs (
        .clk(clk_1g), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .status({5'b0, incomplete, fault, trained, 3'b0, state}),
        .flags({6'b0, flags}),
        .codes0({1'b0, trim180, 1'b0, trim0}),
        .codes1({2'b0, vref, 1'b0, vga3, 1'b0, vga1}),
        .auto_train, .retrain, .rate, .tau_ns, .settle_ns, .check_ns, .cal_words,
        .floor, .target, .fraction, .check_words, .vref_start, .timeout_us
    );

    // codes under trial while an engine runs, kept codes otherwise
    assign trim0   = offset_busy ? trial0 : trim0_kept;
    assign trim180 = offset_busy ? trial180 : trim180_kept;
    assign vga1    = vga_busy && !vga_lane3 ? vga_code : vga1_kept;
    assign vga3    = vga_busy && vga_lane3 ? vga_code : vga3_kept;
    assign vref    = vref_busy ? vref_code : vref_kept;
    assign fault   = |flags;

endmodule
