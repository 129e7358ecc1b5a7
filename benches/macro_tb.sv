`timescale 1ns/1ps

module macro_tb (
    input  logic        clk,
    input  logic [15:0] dout,
    input  logic        flag,
    output logic        rst_n,
    output logic        ready,
    output logic        fail,
    output logic        done,
    output logic [2:0]  code,
    output logic [3:0]  addr,
    output logic        we,
    output logic [15:0] din,
    output logic        wl_en
);

    localparam int rows = 16;
    localparam int plan_length = 4 * rows;

    logic [3:0]  user_addr;
    logic        user_we;
    logic [15:0] user_din;
    logic        user_wl_en;
    logic [3:0]  data_row;
    logic        inverse;
    logic [6:0]  request = '0;
    logic [1:0]  reset_edges = '0;

    alsrep_cal cal (
        .clk, .rst_n,
        .addr(user_addr), .we(user_we), .din(user_din), .wl_en(user_wl_en),
        .ready, .fail, .code,
        .core_addr(addr), .core_we(we), .core_din(din), .core_wl_en(wl_en),
        .core_dout(dout), .core_flag(flag)
    );

    // rst_n starts unknown so that its first fall resets alsrep_cal at time zero
    initial #0 rst_n = 1'b0;
    initial done = 1'b0;

    // reset for two cycles, then one request each time ready was high at the edge
    always @(posedge clk) begin
        if (reset_edges != 2'd2)
            reset_edges <= reset_edges + 2'd1;
        if (reset_edges == 2'd1)
            rst_n <= 1'b1;
        if (ready && request != 7'(plan_length))
            request <= request + 7'd1;
    end

    // The last read ends at the edge after the core took it, and ngspice stops the run on
    // done, so no idle cycle follows.
    always @(posedge clk)
        if (request == 7'(plan_length))
            done <= 1'b1;

    // Checkerboard writes, reads of rows 1 to 15 and then 0, inverse writes, reads of rows 0
    // to 15, then idle with din held. The first read of each half changes every dout bit
    // after the writes, which is the slowest read, and each half keeps the rising address
    // steps (3 to 4, 7 to 8, 11 to 12) that give the least split.
    assign inverse    = request >= 7'(2 * rows);
    assign user_addr  = request < 7'(2 * rows) && request[4] ? request[3:0] + 4'd1 : request[3:0];
    assign user_we    = request < 7'(plan_length) && !request[4];
    assign user_wl_en = request < 7'(plan_length);
    assign data_row   = user_we ? request[3:0] : 4'd15;
    assign user_din   = (data_row[0] ^ inverse) ? 16'hAAAA : 16'h5555;

endmodule
