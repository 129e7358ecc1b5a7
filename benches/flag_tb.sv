`timescale 1ns/1ps

module flag_tb (
    input  logic        clk,
    input  logic        sae,
    input  logic        pattern,
    input  logic [11:0] period,
    input  logic [15:0] dout,
    input  logic        flag,
    output logic        clock_source,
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

    localparam real guard_ns        = 0.2;
    localparam real short_phase_ns  = 1.2;
    localparam real no_wordline_ns  = 0.3;
    localparam int  calibrated      = 2;
    localparam int  plan_length     = 14;
    localparam int  no_wordline_cut = 10;
    localparam int  stale_cut       = 13;

    typedef enum logic [2:0] {
        read_cycle, cut_read, write_cycle, blocked_write, short_read, idle_cycle
    } kind_t;

    logic [3:0]  user_addr;
    logic        user_we;
    logic [15:0] user_din;
    logic        user_wl_en;
    int          request = 0;
    logic [1:0]  reset_edges = '0;

    real         half_ns;
    real         high_ns;
    real         low_ns;
    real         last_high_ns;
    int          generated = 0;
    int          first_step = 0;

    realtime     rise_time;
    real         sae_sum = 0.0;
    real         skew_sum = 0.0;
    int          sae_count = 0;
    int          skew_count = 0;
    real         sae_ns;
    real         skew_ns;

    alsrep_cal cal (
        .clk, .rst_n,
        .addr(user_addr), .we(user_we), .din(user_din), .wl_en(user_wl_en),
        .ready, .fail, .code,
        .core_addr(addr), .core_we(we), .core_din(din), .core_wl_en(wl_en),
        .core_dout(dout), .core_flag(flag)
    );

    // Plan after ready, by the rows that each step serves. Steps 0 and 1 time SAE for the
    // cuts and must not flag (flag_calibrated). Every cut misses or lands within the gate's
    // guard of SAE (flag_on_miss, flag_misses_seen), and the no-wordline cut is a read whose
    // SAE never rises. The write after the first cut, the blocked write after the second and
    // the read after the third must not flag (flag_calibrated). The two short reads miss at
    // ss_cold, the second after a 1.2 ns low phase, shorter than the low-phase order takes
    // there (flag_on_miss). The last step is a second cut at SAE less the guard after
    // another 1.2 ns low phase, so at the faster corners the SAE of the short read before it
    // falls only after the rising edge and must not stand in for its own (flag_on_miss).
    function automatic kind_t kind(input int step);
        case (step)
            0, 1, 7:             return read_cycle;
            2, 4, 6, 8, 9, 10,
            stale_cut:           return cut_read;
            3:                   return write_cycle;
            5:                   return blocked_write;
            11, 12:              return short_read;
            default:             return idle_cycle;
        endcase
    endfunction

    function automatic logic [3:0] row(input int step);
        case (step)
            0, 7:    return 4'd0;
            3, 11:   return 4'd1;
            5, 12:   return 4'd2;
            default: return 4'd15;
        endcase
    endfunction

    function automatic real cut_offset_ns(input int step);
        case (step)
            2, stale_cut: return -guard_ns;
            4:       return -0.020;
            8:       return 0.020;
            9:       return 0.050;
            default: return 0.0;
        endcase
    endfunction

    // request is one ahead of the step that the core took at the last edge
    function automatic logic calibrated_step();
        return ready && request >= 1 && request <= calibrated;
    endfunction

    // rst_n starts unknown so that its first fall resets alsrep_cal at time zero
    initial #0 rst_n = 1'b0;
    initial done = 1'b0;

    // reset for two cycles, then one plan step each time ready was high at the edge
    always @(posedge clk) begin
        if (reset_edges != 2'd2)
            reset_edges <= reset_edges + 2'd1;
        if (reset_edges == 2'd1)
            rst_n <= 1'b1;
        if (ready && request != plan_length)
            request <= request + 1;
    end

    // raised at the edge that closes the last step, where ngspice stops the run
    always @(posedge clk)
        if (request == plan_length)
            done <= 1'b1;

    assign user_addr  = row(request);
    assign user_we    = kind(request) == write_cycle || kind(request) == blocked_write;
    assign user_wl_en = kind(request) != blocked_write && kind(request) != idle_cycle;
    assign user_din   = (user_addr[0] ^ pattern) ? 16'hAAAA : 16'h5555;

    // sense enable delay and clock skew on the core pin, from the calibrated reads
    always @(posedge clk)
        rise_time = $realtime;

    always @(posedge sae)
        if (calibrated_step()) begin
            sae_sum += $realtime - rise_time;
            sae_count++;
        end

    always @(negedge clk)
        if (calibrated_step()) begin
            skew_sum += ($realtime - rise_time) - last_high_ns;
            skew_count++;
        end

    // clock phases of one cycle, as seen on the core pin
    task automatic phases(input int step, output real high, output real low);
        high = half_ns;
        low = half_ns;
        if (step == calibrated) begin
            sae_ns = sae_count != 0 ? sae_sum / sae_count : half_ns;
            skew_ns = skew_count != 0 ? skew_sum / skew_count : 0.0;
            $display("flag_tb: sense enable %.3f ns after the clock in %0d reads, high phase skew %.3f ns",
                     sae_ns, sae_count, skew_ns);
        end
        if (step >= 0 && kind(step) == cut_read) begin
            high = (step == no_wordline_cut ? no_wordline_ns : sae_ns + cut_offset_ns(step)) - skew_ns;
        end else if (step >= 0 && kind(step) == short_read) begin
            // the low phase after the last short read stays nominal: a request needs a full
            // low phase to reach the latches, so the idle cycle after it would otherwise
            // repeat the short read
            high = short_phase_ns - skew_ns;
            if (kind(step + 1) == short_read || step + 1 == stale_cut)
                low = short_phase_ns + skew_ns;
        end
    endtask

    // clock source, started once the period code has arrived
    initial begin
        clock_source = 1'b0;
        wait (period != 0);
        #0.001;
        half_ns = period * 0.005;
        #(half_ns);
        forever begin
            generated++;
            if (first_step == 0 && ready)
                first_step = generated;
            phases(first_step != 0 ? generated - first_step : -1, high_ns, low_ns);
            clock_source = 1'b1;
            #(high_ns);
            clock_source = 1'b0;
            last_high_ns = high_ns;
            #(low_ns);
        end
    end

endmodule
