`timescale 1ns/1ps

module alsrep_model_tb;

    localparam int rows = 16;
    localparam logic [1:0] idle = 2'd0;
    localparam logic [1:0] read = 2'd1;
    localparam logic [1:0] write = 2'd2;
    localparam real hold = 0.3;

    typedef struct packed {
        logic [1:0]  kind;
        logic [3:0]  row;
        logic [15:0] data;
        logic        enable;
        logic        cut;
    } request_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  user_addr = '0;
    logic        user_we = 1'b0;
    logic [15:0] user_din = '0;
    logic        user_wl_en = 1'b0;
    logic        ready;
    logic        fail;
    logic [2:0]  code;
    logic [3:0]  core_addr;
    logic        core_we;
    logic [15:0] core_din;
    logic        core_wl_en;
    logic [15:0] dout;
    logic        flag;

    real         period = 10.0;
    real         rise;
    real         dout_time;
    real         access_seen = -1.0;
    real         access_model = -1.0;
    real         sae_model = -1.0;
    real         split_model = -1.0;
    int          errors = 0;
    int          checked = 0;
    int          flagged_cuts = 0;
    int          ready_edges = 0;
    logic [15:0] expected [rows];
    request_t    pending = '0;
    request_t    current;

    alsrep_cal cal (
        .clk, .rst_n,
        .addr(user_addr), .we(user_we), .din(user_din), .wl_en(user_wl_en),
        .ready, .fail, .code,
        .core_addr, .core_we, .core_din, .core_wl_en,
        .core_dout(dout), .core_flag(flag)
    );

    alsrep_model core (
        .clk, .addr(core_addr), .we(core_we), .din(core_din), .wl_en(core_wl_en),
        .code, .dout, .flag
    );

    always @(dout)
        dout_time = $realtime;

    function automatic logic [15:0] checkerboard(int row);
        return row[0] ? 16'hAAAA : 16'h5555;
    endfunction

    function automatic request_t make(logic [1:0] kind, int row, logic [15:0] data, logic enable, logic cut);
        request_t request;
        request.kind = kind;
        request.row = 4'(row);
        request.data = data;
        request.enable = enable;
        request.cut = cut;
        return request;
    endfunction

    task automatic fault(input string what);
        errors++;
        $display("error at %0.3f ns: %s", $realtime, what);
    endtask

    // results of the request latched at this cycle's rising edge, at the falling edge
    task automatic check(input request_t request, input logic [15:0] previous);
        if (request.kind == write && request.enable)
            expected[request.row] = request.data;
        if (request.kind == read && request.enable && !request.cut) begin
            checked++;
            if (dout !== expected[request.row])
                fault($sformatf("row %0d read %h, expected %h", request.row, dout, expected[request.row]));
            if (flag !== 1'b0)
                fault("flag in a full read");
            if ((dout ^ previous) == 16'hFFFF) begin
                access_seen = dout_time - rise;
                access_model = core.access_ns;
                sae_model = core.sae_ns;
                split_model = core.split_v;
            end
        end
        if (request.kind == read && request.enable && request.cut) begin
            if (flag !== 1'b1)
                fault("no flag in a cut read");
            else
                flagged_cuts++;
            if (dout !== previous)
                fault("dout moved in a cut read");
        end
        if (request.kind != read && flag !== 1'b0)
            fault("flag outside a read");
        if (request.kind != read && dout !== previous)
            fault("dout moved outside a read");
    endtask

    // One clock cycle. The request is launched hold ns after the rising edge, as the
    // controller launches its own, and is latched by the core at the next one.
    task automatic cycle(input request_t launched, input real high);
        logic [15:0] previous;
        previous = dout;
        clk = 1'b1;
        rise = $realtime;
        current = pending;
        if (ready)
            ready_edges++;
        #(hold);
        user_addr = launched.row;
        user_we = launched.kind == write;
        user_din = launched.data;
        user_wl_en = launched.kind != idle && launched.enable;
        pending = launched;
        #(high - hold);
        clk = 1'b0;
        #0.05;
        // the last search read is still in flight at the first edge with ready
        if (ready_edges > 1)
            check(current, previous);
        #(period - high - 0.05);
    endtask

    task automatic run(input request_t launched);
        cycle(launched, 0.5 * period);
    endtask

    initial begin
        real cut_high;
        int  waited;
        void'($value$plusargs("period_ns=%f", period));

        // reset and search
        #(0.5 * period);
        repeat (2) run(make(idle, 0, 0, 0, 0));
        rst_n = 1'b1;
        waited = 0;
        while (!ready && waited < 20) begin
            run(make(idle, 0, 0, 0, 0));
            waited++;
        end
        if (!ready)
            fault("ready not risen 20 cycles after reset release");
        if (fail)
            fault("search failed");
        for (int row = 0; row < rows; row++)
            expected[row] = core.memory[row];

        // writes and reads of the checkerboard
        for (int row = 0; row < rows; row++)
            run(make(write, row, checkerboard(row), 1, 0));
        for (int row = 0; row < rows; row++)
            run(make(read, row, 0, 1, 0));

        // blocked write, then its row read back
        run(make(write, 3, ~checkerboard(3), 0, 0));
        run(make(read, 3, 0, 1, 0));
        run(make(read, 4, 0, 1, 0));

        // a read whose high phase ends well previous SAE must be flagged
        cut_high = 0.5 * core.sae_ns;
        run(make(read, 5, 0, 1, 1));
        cycle(make(idle, 0, 0, 0, 0), cut_high);
        run(make(read, 6, 0, 1, 0));
        run(make(idle, 0, 0, 0, 0));
        run(make(idle, 0, 0, 0, 0));

        if (checked != rows + 3)
            fault($sformatf("%0d reads checked", checked));
        if (access_seen < 0.0)
            fault("no read moved every dout bit");
        else if (access_seen - access_model > 0.001 || access_model - access_seen > 0.001)
            fault("dout moved away from the model's access time");

        $display("code = %0d", code);
        $display("fail = %0d", fail);
        $display("access_ns = %.4f", access_model);
        $display("sae_ns = %.4f", sae_model);
        $display("split_mv = %.1f", 1e3 * split_model);
        $display("flagged_cuts = %0d", flagged_cuts);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
