`timescale 1ns/1ps
module alsrep_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic        we,
    input  logic [15:0] din,
    input  logic        wl_en,
    output logic        ready,
    output logic        fail,
    output logic [2:0]  code,
    output logic [3:0]  core_addr,
    output logic        core_we,
    output logic [15:0] core_din,
    output logic        core_wl_en,
    input  logic [15:0] core_dout,
    input  logic        core_flag
);

    localparam logic [15:0] first_word = 16'h5555;
    localparam logic [15:0] last_word  = 16'hAAAA;
    localparam logic [4:0]  last_step  = 5'd18;

    logic [4:0]  step;
    logic [3:0]  search_addr;
    logic        search_we;
    logic [15:0] search_din;
    logic        search_wl_en;

    // reads in flight: launched at the last edge, and the one whose result is on the pins now
    logic        issued_read;
    logic        issued_last;
    logic [2:0]  issued_code;
    logic        result_read;
    logic        result_last;
    logic [2:0]  result_code;
    logic        first_pass;

    logic        result_pass;

    assign result_pass = !core_flag && core_dout == (result_last ? last_word : first_word);

    // request mux
    assign core_addr  = ready ? addr  : search_addr;
    assign core_we    = ready ? we    : search_we;
    assign core_din   = ready ? din   : search_din;

    // The core gates its wordlines with the live wl_en pin as well as the latched one, so
    // wl_en may change only while clk is low. It is launched on the falling edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            core_wl_en <= 1'b0;
        else
            core_wl_en <= ready ? wl_en : search_wl_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= '0;
            search_addr  <= '0;
            search_we    <= 1'b0;
            search_din   <= '0;
            search_wl_en <= 1'b0;
            issued_read  <= 1'b0;
            issued_last  <= 1'b0;
            issued_code  <= 3'd7;
            result_read  <= 1'b0;
            result_last  <= 1'b0;
            result_code  <= 3'd7;
            first_pass   <= 1'b0;
            code         <= 3'd7;
            ready        <= 1'b0;
            fail         <= 1'b0;
        end else if (!ready) begin
            result_read <= issued_read;
            result_last <= issued_last;
            result_code <= issued_code;

            // launch
            search_addr  <= step[0] ? 4'd15 : 4'd0;
            search_we    <= step < 5'd2;
            search_din   <= step[0] ? last_word : first_word;
            search_wl_en <= step < last_step;
            issued_read  <= step >= 5'd2 && step < last_step;
            issued_last  <= step[0];
            issued_code  <= code;
            if (step < last_step)
                step <= step + 5'd1;

            // each trial after the first one starts one code lower
            if (step >= 5'd4 && !step[0] && step < last_step) begin
                code        <= code - 3'd1;
                issued_code <= code - 3'd1;
            end

            // results, two edges after their launch
            if (result_read && !result_last)
                first_pass <= result_pass;
            if (result_read && result_last) begin
                if (first_pass && result_pass) begin
                    ready <= 1'b1;
                    code  <= result_code == 3'd0 ? 3'd0 : result_code - 3'd1;
                end else if (result_code == 3'd0) begin
                    ready <= 1'b1;
                    fail  <= 1'b1;
                    code  <= 3'd0;
                end
            end
        end
    end

endmodule
