module deser (
    input  logic        clk_2g,
    input  logic        clk_1g,
    input  logic        rst_n,
    input  logic [7:0]  din,
    output logic [15:0] rx_word,
    output logic        rx_valid
);

    logic [7:0]  first;
    logic        second_half;
    logic [15:0] word;
    logic        word_toggle;
    logic        toggle_seen;

    // pair two demux words at 2 GHz
    always_ff @(posedge clk_2g or negedge rst_n) begin
        if (!rst_n) begin
            first       <= '0;
            second_half <= 1'b0;
            word        <= '0;
            word_toggle <= 1'b0;
        end else if (!second_half) begin
            first       <= din;
            second_half <= 1'b1;
        end else begin
            word        <= {din, first};
            second_half <= 1'b0;
            word_toggle <= ~word_toggle;
        end
    end

    // word and toggle change on the same 2 GHz edge, so the 1 GHz side
    // always samples a coherent pair even on a shared edge
    always_ff @(posedge clk_1g or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            rx_word     <= '0;
            rx_valid    <= 1'b0;
        end else begin
            toggle_seen <= word_toggle;
            rx_valid    <= word_toggle != toggle_seen;
            rx_word     <= word;
        end
    end

endmodule
