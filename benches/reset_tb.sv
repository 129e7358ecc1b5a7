`timescale 1ns/1ps

module reset_tb;

    localparam real half_ns      = 5.0;
    localparam int  reset_edges  = 2;
    localparam int  run_cycles   = 70;
    localparam int  access_ns    = 2;
    localparam int  output_count = 27;

    logic        clk;
    logic        rst_n;
    logic [3:0]  addr;
    logic        we;
    logic [15:0] din;
    logic        wl_en;
    logic        ready;
    logic        fail;
    logic [2:0]  code;
    logic [3:0]  core_addr;
    logic        core_we;
    logic [15:0] core_din;
    logic        core_wl_en;
    logic [15:0] core_dout;
    logic        core_flag;

    logic [output_count-1:0] outputs;
    logic [output_count-1:0] flagged = '0;
    int          unknown_bits = 0;
    int          passing_code = 7;
    int          rising_edges = 0;
    int          ready_edge = -1;
    logic [2:0]  release_code;

    logic [15:0] memory [16];
    logic        read_cycle = 1'b0;
    logic [5:0]  request = '0;

    alsrep_cal cal (.*);

    assign outputs = {ready, fail, code, core_addr, core_we, core_din, core_wl_en};

    function automatic string port_bit(input int index);
        if (index == 0)
            return "core_wl_en";
        if (index <= 16)
            return $sformatf("core_din[%0d]", index - 1);
        if (index == 17)
            return "core_we";
        if (index <= 21)
            return $sformatf("core_addr[%0d]", index - 18);
        if (index <= 24)
            return $sformatf("code[%0d]", index - 22);
        if (index == 25)
            return "fail";
        return "ready";
    endfunction

    task automatic look(input string moment);
        for (int i = 0; i < output_count; i++)
            if ($isunknown(outputs[i]) && !flagged[i]) begin
                flagged[i] = 1'b1;
                unknown_bits++;
                $display("reset_tb: %s unknown at %.3f ns, %s", port_bit(i), $realtime, moment);
            end
    endtask

    // Every input and register starts unknown, and the clock runs only after rst_n has fallen.
    initial begin
        void'($value$plusargs("passing_code=%d", passing_code));
        #1 rst_n = 1'b0;
        #0.5 look("reset asserted, clock not running");
        #0.5 clk = 1'b0;
        forever #(half_ns) clk = ~clk;
    end

    always @(posedge clk) begin
        rising_edges++;
        if (rising_edges == reset_edges) begin
            rst_n <= 1'b1;
            release_code = code;
        end
        if (ready === 1'b1 && request != 6'd40)
            request <= request + 6'd1;
    end

    always @(posedge ready)
        if (ready_edge < 0)
            ready_edge = rising_edges;

    // Requests stay unknown until ready, so any path from them into the search shows up
    // here. They are driven in the same time step as ready rises because the request mux
    // passes them straight to the core pins.
    assign addr  = ready === 1'b1 ? request[3:0] : 'x;
    assign we    = ready === 1'b1 ? request < 6'd16 : 1'bx;
    assign din   = ready === 1'b1 ? (request[0] ? 16'hAAAA : 16'h5555) : 'x;
    assign wl_en = ready === 1'b1 ? request != 6'd20 && request < 6'd32 : 1'bx;

    // outputs before each clock edge
    always @(clk)
        if (rst_n === 1'b0)
            look("during reset");
        else if (rst_n === 1'b1)
            look("after reset");

    // core stand-in
    // Reads at a code above passing_code return the inverted word, so the search
    // walks down to that code. The flag powers up unknown and stays low once a read ends.
    always @(posedge clk) begin
        read_cycle <= 1'b0;
        if (core_wl_en !== 1'b0) begin
            if ($isunknown({core_wl_en, core_addr, core_we, code})) begin
                foreach (memory[row])
                    memory[row] = 'x;
                core_dout <= #(access_ns) 'x;
                core_flag <= #(access_ns) 1'bx;
            end else if (core_we) begin
                memory[core_addr] = core_din;
            end else begin
                read_cycle <= 1'b1;
                core_dout <= #(access_ns) $signed({1'b0, code}) > passing_code ? ~memory[core_addr] : memory[core_addr];
            end
        end
    end

    always @(negedge clk)
        if (read_cycle)
            core_flag <= 1'b0;

    // result
    initial begin
        wait (rising_edges == run_cycles);
        #(half_ns / 2);
        look("end of run");
        $display("reset_tb: passing code %0d, code %0d at release, ready %0d cycles after release, code %0d, fail %0b",
                 passing_code, release_code, ready_edge < 0 ? -1 : ready_edge - reset_edges, code, fail);
        $display("reset_tb: %0d unknown output bits", unknown_bits);
        $finish;
    end

endmodule
