module prbs7 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        check,
    input  logic [15:0] rx_word,
    input  logic        rx_valid,
    output logic [15:0] pattern,
    output logic [15:0] checked,
    output logic [15:0] errors
);

    // x^7 + x^6 + 1, rx_word[0] first in time
    function automatic logic [15:0] next_word(input logic [6:0] history);
        logic [22:0] bits;
        bits = {16'b0, history};
        for (int i = 7; i < 23; i++)
            bits[i] = bits[i - 7] ^ bits[i - 6];
        return bits[22:7];
    endfunction

    logic [6:0] state;
    logic       seeded;

    assign pattern = next_word(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= '0;
            seeded  <= 1'b0;
            checked <= '0;
            errors  <= '0;
        end else if (!check) begin
            seeded  <= 1'b0;
            checked <= '0;
            errors  <= '0;
        end else if (rx_valid) begin
            if (checked != 16'hffff)
                checked <= checked + 16'd1;
            if (!seeded) begin
                // a zero seed would lock the generator to a stuck-low line,
                // so it counts as an error and the next word is tried
                if (rx_word[15:9] == 7'd0) begin
                    if (errors != 16'hffff)
                        errors <= errors + 16'd1;
                end else begin
                    state  <= rx_word[15:9];
                    seeded <= 1'b1;
                end
            end else begin
                state <= pattern[15:9];
                if (rx_word != pattern && errors != 16'hffff)
                    errors <= errors + 16'd1;
            end
        end
    end

endmodule
