`timescale 1ps / 1ps

module tb_rx_ctrl (
    input  logic        rst_n,
    input  logic [7:0]  din,
    input  logic        idle,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    output logic        clk_free,
    output logic        clk_1g,
    output logic [40:0] monitor
);

    logic        clk_2g;
    logic        gate;
    logic        pd, clk_en, refsel, ctle_cal, trained, fault;
    logic [5:0]  vref;
    logic [2:0]  vga1, vga3;
    logic [6:0]  trim0, trim180;
    logic [3:0]  partner_prbs;

    // half period of the 2 GHz clock, set by the bench for 8 Gb/s
    int half_ps = 250;

    initial begin
        clk_free = 1'b0;
        clk_1g   = 1'b0;
        gate     = 1'b0;
    end

    always #(half_ps) clk_free = ~clk_free;

    always @(posedge clk_free)
        clk_1g = ~clk_1g;

    // glitch-free gate, as the clock buffer's enable
    always @(negedge clk_free)
        gate <= clk_en;

    assign clk_2g = clk_free & gate;

    rx_ctrl dut (
        .clk_2g, .clk_1g, .rst_n, .din, .rx_word, .rx_valid, .idle,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .pd, .clk_en, .refsel, .ctle_cal, .vref, .vga1, .vga3, .trim0, .trim180,
        .partner_prbs, .trained, .fault
    );

    assign monitor = {dut.u_seq.state, fault, pd, clk_en, refsel, ctle_cal, vref, vga1, vga3,
                      trim0, trim180, partner_prbs, trained};

endmodule
