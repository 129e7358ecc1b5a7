`timescale 1ns/1ps

module alsrep_model_sweep_tb;

    localparam real period = 10.0;
    localparam logic [15:0] word_low = 16'h5555;
    localparam logic [15:0] word_high = 16'hAAAA;

    logic        clk = 1'b0;
    logic [3:0]  addr = '0;
    logic        we = 1'b0;
    logic [15:0] din = '0;
    logic        wl_en = 1'b0;
    logic [2:0]  code = 3'd7;
    logic [15:0] dout;
    logic        flag;

    real         rise;
    real         dout_time;
    int          errors = 0;

    alsrep_model core (.clk, .addr, .we, .din, .wl_en, .code, .dout, .flag);

    always @(dout)
        dout_time = $realtime;

    // Inputs change just after the falling edge, so wl_en is steady when the core
    // gates the wordline with it.
    task automatic cycle(input logic [3:0] row, input logic write, input logic [15:0] data,
                         input logic enable);
        addr = row;
        we = write;
        din = data;
        wl_en = enable;
        #(0.5 * period - 0.05);
        clk = 1'b1;
        rise = $realtime;
        #(0.5 * period);
        clk = 1'b0;
        #0.05;
    endtask

    // one read, checked after the falling edge
    task automatic read(input logic [3:0] row, input logic [15:0] expected, output logic data_right,
                        output logic flag_seen);
        logic [15:0] previous;
        real         moved_at;
        previous = dout;
        cycle(row, 1'b0, '0, 1'b1);
        data_right = dout === expected;
        flag_seen = flag;

        // each of the model's three delays rounds to 1 ps, so dout may move 1.5 ps off access_ns
        moved_at = dout_time - rise;
        if (dout !== previous && (moved_at - core.access_ns > 0.002 || core.access_ns - moved_at > 0.002)) begin
            errors++;
            $display("error: row %0d dout moved at %.4f ns, model access %.4f ns", row, moved_at,
                     core.access_ns);
        end
    endtask

    initial begin
        logic low_right;
        logic high_right;
        logic low_flag;
        logic high_flag;

        // write both rows at code 7, as the search does
        cycle(4'd0, 1'b1, word_low, 1'b1);
        cycle(4'd15, 1'b1, word_high, 1'b1);

        $display("code access_ns sae_ns split_mv data flag");
        for (int value = 0; value < 8; value++) begin
            code = 3'(value);
            read(4'd0, word_low, low_right, low_flag);
            read(4'd15, word_high, high_right, high_flag);
            if (!(low_right && high_right) || low_flag || high_flag)
                errors++;
            $display("%0d %.4f %.4f %.1f %s %0d", value, core.access_ns, core.sae_ns,
                     1e3 * core.split_v, low_right && high_right ? "right" : "wrong",
                     low_flag || high_flag);
        end
        cycle(4'd0, 1'b0, '0, 1'b0);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
