`timescale 1ns/1ps

module logic_tb;

    localparam real         period        = 10.0;
    localparam real         request_delay = 0.3;
    localparam int          reset_edges   = 2;
    localparam int          run_edges     = 40;
    localparam int          ready_limit   = 20;
    localparam int          midway_edge   = 5;
    localparam logic [15:0] first_word    = 16'h5555;
    localparam logic [15:0] last_word     = 16'hAAAA;
    localparam logic [3:0]  last_row      = 4'd15;
    localparam logic [3:0]  ignored_row   = 4'd7;
    localparam logic [15:0] ignored_word  = 16'hFFFF;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  user_addr;
    logic        user_we;
    logic [15:0] user_din;
    logic        user_wl_en;
    logic        ready;
    logic        fail;
    logic [2:0]  code;
    logic [3:0]  core_addr;
    logic        core_we;
    logic [15:0] core_din;
    logic        core_wl_en;
    logic [15:0] core_dout;
    logic        core_flag;
    logic [15:0] model_dout;
    logic        model_flag;

    // errors put on the core's outputs for one read
    logic [15:0] dout_error = '0;
    logic        flag_error = 1'b0;

    // case
    string       case_name;
    int          passing_code;
    int          error_access = -1;
    logic [15:0] dout_injected = '0;
    logic        flag_injected = 1'b0;
    bit          reset_midway = 1'b0;

    // search as seen at the core pins, since the last reset release
    int          edge_count = 0;
    int          accesses = 0;
    int          trials = 0;
    bit          result_pending = 1'b0;
    int          result_access;
    logic [15:0] result_word;
    bit          first_read_pass;
    bit          decided = 1'b0;
    int          decided_edge = -1;
    int          decided_code;
    logic [2:0]  expected_code;
    logic        expected_fail;
    int          ready_edge = -1;
    logic [2:0]  final_code;
    logic        final_fail;
    int          failures = 0;

    assign core_dout = model_dout ^ dout_error;
    assign core_flag = model_flag | flag_error;

    alsrep_cal cal (
        .clk, .rst_n,
        .addr(user_addr), .we(user_we), .din(user_din), .wl_en(user_wl_en),
        .ready, .fail, .code,
        .core_addr, .core_we, .core_din, .core_wl_en,
        .core_dout, .core_flag
    );

    alsrep_model core (
        .clk, .addr(core_addr), .we(core_we), .din(core_din), .wl_en(core_wl_en),
        .code, .dout(model_dout), .flag(model_flag)
    );

    always #(period / 2) clk = ~clk;

    task automatic failure(input string what);
        failures++;
        $display("logic_tb: case %s: %s at %.3f ns", case_name, what, $realtime);
    endtask

    task automatic choose_case();
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("logic_tb: no +case=NAME");
            $fatal(1);
        end
        if (case_name == "first_pass") begin
            passing_code = 7;
        end else if (case_name == "code_zero") begin
            passing_code = 0;
        end else if (case_name == "no_pass") begin
            passing_code = -1;
        end else if (case_name == "flag_only") begin
            passing_code = 6;
            error_access = 2;
            flag_injected = 1'b1;
        end else if (case_name == "data_only") begin
            passing_code = 6;
            error_access = 3;
            dout_injected = 16'h0001;
        end else if (case_name == "reset_midway") begin
            passing_code = 7;
            reset_midway = 1'b1;
        end else begin
            $display("logic_tb: unknown case %s", case_name);
            $fatal(1);
        end
    endtask

    task automatic forget_search();
        edge_count = 0;
        accesses = 0;
        trials = 0;
        result_pending = 1'b0;
        decided = 1'b0;
        decided_edge = -1;
        ready_edge = -1;
    endtask

    task automatic check_reset_state(input string moment);
        if (ready !== 1'b0 || fail !== 1'b0)
            failure($sformatf("ready %b, fail %b %s", ready, fail, moment));
        if (code !== 3'd7)
            failure($sformatf("code %b %s", code, moment));
        if (core_wl_en !== 1'b0)
            failure($sformatf("core_wl_en %b %s", core_wl_en, moment));
    endtask

    // The result of a read is taken at the edge after the core latched it, so the error is
    // held from the falling edge until just past that edge.
    task automatic inject();
        fork
            begin
                #(period / 2);
                flag_error = flag_injected;
                dout_error = dout_injected;
                #(period / 2 + 0.5);
                flag_error = 1'b0;
                dout_error = '0;
            end
        join_none
    endtask

    // trial outcome, expected from what the core returned
    task automatic take_result();
        bit read_pass;
        int trial;
        int trial_code;
        read_pass = core_flag === 1'b0 && core_dout === result_word;
        trial = (result_access - 2) / 2;
        trial_code = 7 - trial;

        if (result_access == error_access && (model_flag !== 1'b0 || model_dout !== result_word))
            failure("the model itself failed the read given an error");

        if (result_access % 2 == 0) begin
            first_read_pass = read_pass;
            return;
        end
        trials++;
        if (first_read_pass && read_pass) begin
            decided = 1'b1;
            decided_code = trial_code;
            expected_code = trial_code == 0 ? 3'd0 : 3'(trial_code - 1);
            expected_fail = 1'b0;
        end else if (trial_code == 0) begin
            decided = 1'b1;
            decided_code = -1;
            expected_code = 3'd0;
            expected_fail = 1'b1;
        end
        if (decided) begin
            decided_edge = edge_count;
            if (decided_code != passing_code)
                failure($sformatf("trial at code %0d decided the search, expected %0d", decided_code, passing_code));
        end
    endtask

    // Order of the search at the core: row 0 and row 15 written at code 7, then both rows
    // read at each code from 7 down.
    task automatic check_access();
        int          trial;
        logic [3:0]  row;
        logic [15:0] word;
        logic [2:0]  trial_code;
        if (accesses < 2) begin
            row = accesses == 0 ? 4'd0 : last_row;
            word = accesses == 0 ? first_word : last_word;
            if (core_we !== 1'b1 || core_addr !== row || core_din !== word)
                failure($sformatf("search access %0d is we %b, row %0d, word %h, expected a write of %h to row %0d",
                                  accesses, core_we, core_addr, core_din, word, row));
        end else begin
            trial = (accesses - 2) / 2;
            row = accesses % 2 == 0 ? 4'd0 : last_row;
            word = accesses % 2 == 0 ? first_word : last_word;
            trial_code = 3'(7 - trial);
            if (trial > 7)
                failure($sformatf("search access %0d after the trial at code 0", accesses));
            else if (core_we !== 1'b0 || core_addr !== row || code !== trial_code)
                failure($sformatf("search access %0d is we %b, row %0d, code %0d, expected a read of row %0d at code %0d",
                                  accesses, core_we, core_addr, code, row, trial_code));
            result_pending = 1'b1;
            result_access = accesses;
            result_word = word;
            if (accesses == error_access)
                inject();
        end
        if (core_we === 1'b1 && code !== 3'd7)
            failure($sformatf("search write at code %b", code));
        accesses++;
    endtask

    // every rising edge, before the controller's registers move
    always @(posedge clk) begin
        if (rst_n === 1'b0) begin
            check_reset_state("at a clock edge in reset");
        end else if (rst_n === 1'b1) begin
            edge_count++;
            // Icarus 13 returns 1 for $isunknown of any concatenation, so the bits are reduced instead.
            if ((^{ready, fail, code, core_wl_en}) === 1'bx)
                failure($sformatf("unknown output, ready %b, fail %b, code %b, core_wl_en %b", ready, fail, code, core_wl_en));
            if (fail === 1'b1 && ready !== 1'b1)
                failure("fail without ready");

            if (result_pending && !decided) begin
                result_pending = 1'b0;
                take_result();
            end else begin
                result_pending = 1'b0;
            end

            if (ready === 1'b1) begin
                if (ready_edge < 0) begin
                    ready_edge = edge_count - 1;
                    final_code = code;
                    final_fail = fail;
                    if (decided_edge < 0)
                        failure("ready before any trial decided the search");
                    else if (ready_edge != decided_edge)
                        failure($sformatf("ready at edge %0d, the deciding result was taken at edge %0d", ready_edge, decided_edge));
                    if (decided && (code !== expected_code || fail !== expected_fail))
                        failure($sformatf("code %0d, fail %b after the search, expected code %0d, fail %b",
                                          code, fail, expected_code, expected_fail));
                end else if (code !== final_code || fail !== final_fail) begin
                    failure($sformatf("code %0d, fail %b moved after ready", code, fail));
                end
            end else if (ready === 1'b0) begin
                if (core_wl_en === 1'b1)
                    check_access();
                if (decided_edge >= 0 && edge_count == decided_edge + 1)
                    failure("no ready after the deciding result");
            end
        end
    end

    // the user request is a write to another row until ready, which the controller must ignore
    always @(posedge ready)
        #(request_delay) user_wl_en = 1'b0;

    task automatic release_reset();
        repeat (reset_edges) @(posedge clk);
        #(request_delay);
        forget_search();
        rst_n = 1'b1;
    endtask

    initial begin
        int end_code;
        choose_case();
        user_addr = ignored_row;
        user_we = 1'b1;
        user_din = ignored_word;
        user_wl_en = 1'b1;

        #1 rst_n = 1'b0;
        #0.1 check_reset_state("after rst_n fell");
        release_reset();

        // reset while a trial is in flight and the code has left 7
        if (reset_midway) begin
            repeat (midway_edge) @(posedge clk);
            #(0.7 * period);
            if (ready !== 1'b0)
                failure("search over before the reset in its middle");
            rst_n = 1'b0;
            #0.1 check_reset_state("after rst_n fell in the search");
            release_reset();
        end

        repeat (run_edges) @(posedge clk);
        #(request_delay);

        if (!decided)
            failure("no trial decided the search");
        if (ready !== 1'b1 || ready_edge < 0)
            failure("no ready");
        else if (ready_edge > ready_limit)
            failure($sformatf("ready %0d edges after reset release", ready_edge));
        end_code = passing_code > 0 ? passing_code - 1 : 0;
        if (code !== 3'(end_code) || fail !== (passing_code < 0))
            failure($sformatf("code %0d, fail %b at the end, expected code %0d, fail %b",
                              code, fail, end_code, passing_code < 0));
        if (core.memory[ignored_row] !== '0)
            failure($sformatf("row %0d holds %h, written before ready", ignored_row, core.memory[ignored_row]));

        $display("logic_tb: case %s, code %0d, fail %b, ready %0d edges after release, %0d trials, %0d failures",
                 case_name, code, fail, ready_edge, trials, failures);
        $finish;
    end

endmodule
