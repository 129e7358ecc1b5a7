`timescale 1ns/1ps
module alsrep_model (
    input  logic        clk,
    input  logic [3:0]  addr,
    input  logic        we,
    input  logic [15:0] din,
    input  logic        wl_en,
    input  logic [2:0]  code,
    output logic [15:0] dout,
    output logic        flag
);

    localparam int rows = 16;
    localparam int most_cells = 8;

    // block parameters of one corner, in ns, V, fF and uA, so that fF * V / uA is in ns
    real vdd;
    real i_cell;
    real v_sat;
    real c_bl;
    real c_rbl;
    real v_trip;
    real t_wl;
    real dt_wl;
    real t_buffer_1;
    real t_buffer_8;
    real split_low;
    real t_out_low;
    real split_mid;
    real t_out_mid;
    real split_high;
    real t_out_high;
    real t_guard;

    // last read, for the bench
    real sae_ns;
    real split_v;
    real access_ns;

    logic [15:0] memory [rows];

    real         sae_time;
    logic        read_cycle;

    // parameter file
    task automatic load_parameters(input string path);
        int    file;
        int    count;
        int    found;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("alsrep_model: cannot open parameter file %s", path);
            $fatal(1);
        end
        found = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                found++;
                if (name == "vdd_v") vdd = value;
                else if (name == "i_cell_ua") i_cell = value;
                else if (name == "v_sat_v") v_sat = value;
                else if (name == "c_bl_ff") c_bl = value;
                else if (name == "c_rbl_ff") c_rbl = value;
                else if (name == "v_trip_v") v_trip = value;
                else if (name == "t_wl_ns") t_wl = value;
                else if (name == "dt_wl_ns") dt_wl = value;
                else if (name == "t_buffer_1_ns") t_buffer_1 = value;
                else if (name == "t_buffer_8_ns") t_buffer_8 = value;
                else if (name == "split_low_v") split_low = value;
                else if (name == "t_out_low_ns") t_out_low = value;
                else if (name == "split_mid_v") split_mid = value;
                else if (name == "t_out_mid_ns") t_out_mid = value;
                else if (name == "split_high_v") split_high = value;
                else if (name == "t_out_high_ns") t_out_high = value;
                else if (name == "t_guard_ns") t_guard = value;
                else begin
                    $display("alsrep_model: unknown parameter %s", name);
                    $fatal(1);
                end
            end
        end
        $fclose(file);
        if (found != 17) begin
            $display("alsrep_model: %0d of 17 parameters in %s", found, path);
            $fatal(1);
        end
    endtask

    // replica bitline to the buffer trip point, n cells
    function automatic real replica_delay(int cells);
        return c_rbl * (vdd - v_trip) / (cells * i_cell);
    endfunction

    // buffer delay, linear in the replica bitline fall time between one and eight cells
    function automatic real buffer_delay(int cells);
        real share;
        share = (1.0 / cells - 1.0 / most_cells) / (1.0 - 1.0 / most_cells);
        return t_buffer_8 + share * (t_buffer_1 - t_buffer_8);
    endfunction

    // SAE after the rising clock edge
    function automatic real sense_time(int cells);
        return t_wl - dt_wl + replica_delay(cells) + buffer_delay(cells);
    endfunction

    // Bitline split after the wordline has been high for a time. The cell is a current
    // source while the bitline stays above v_sat, then discharges it as a resistor.
    function automatic real bitline_split(real high_time);
        real knee;
        real below;
        if (high_time <= 0.0)
            return 0.0;
        knee = c_bl * (vdd - v_sat) / i_cell;
        if (high_time <= knee)
            return i_cell * high_time / c_bl;
        below = v_sat * $exp(-(high_time - knee) * i_cell / (c_bl * v_sat));
        return vdd - below;
    endfunction

    // SAE to dout, logarithmic in the split between the characterised points
    function automatic real output_delay(real split);
        real low;
        real high;
        real t_low;
        real t_high;
        if (split < 1e-3)
            split = 1e-3;
        if (split >= split_high)
            return t_out_high;
        if (split < split_mid) begin
            low = split_low;   t_low = t_out_low;
            high = split_mid;  t_high = t_out_mid;
        end else begin
            low = split_mid;   t_low = t_out_mid;
            high = split_high; t_high = t_out_high;
        end
        return t_high + (t_low - t_high) * $ln(high / split) / $ln(high / low);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) begin
            $display("alsrep_model: no +params=FILE");
            $fatal(1);
        end
        load_parameters(path);
        for (int row = 0; row < rows; row++)
            memory[row] = '0;
        dout = '0;
        flag = 1'b0;
        read_cycle = 1'b0;
        sae_time = 0.0;
    end

    // Accesses in flight, one slot each. Icarus shares an automatic task's variables
    // between the threads that its calls fork, so each access waits in a slot of its own
    // instead, and an access may then outlast its clock period.
    localparam int slots = 4;

    real         slot_rise [slots];
    logic [3:0]  slot_row [slots];
    logic        slot_write [slots];
    logic [15:0] slot_data [slots];
    int          slot_cells [slots];
    logic        slot_go [slots];
    logic        slot_used [slots];
    int          next_slot = 0;

    // the first toggle of slot_go, from x, starts no access
    initial
        for (int slot = 0; slot < slots; slot++) begin
            slot_used[slot] = 1'b0;
            slot_go[slot] = 1'b0;
        end

    // request latches close on the rising edge
    always @(posedge clk) begin
        read_cycle = wl_en && !we;
        if (wl_en) begin
            slot_rise[next_slot] = $realtime;
            slot_row[next_slot] = addr;
            slot_write[next_slot] = we;
            slot_data[next_slot] = din;
            slot_cells[next_slot] = int'(code) + 1;
            slot_used[next_slot] = 1'b1;
            if (!we)
                sae_time = $realtime + sense_time(int'(code) + 1);
            slot_go[next_slot] = !slot_go[next_slot];
            next_slot = (next_slot + 1) % slots;
        end
    end

    // The core also gates the wordlines with the live wl_en pin, so an access whose
    // wl_en falls before the wordline rises is blocked.
    for (genvar slot = 0; slot < slots; slot++) begin : access
        real sense;
        real split;
        real access_time;

        always @(slot_go[slot]) if (slot_used[slot] === 1'b1) begin
            sense = sense_time(slot_cells[slot]);
            split = bitline_split(sense - t_wl);
            access_time = sense + output_delay(split);
            #(t_wl);
            if (!wl_en) begin
                if (!slot_write[slot])
                    sae_time = slot_rise[slot] + 1e6;
            end else if (slot_write[slot]) begin
                memory[slot_row[slot]] = slot_data[slot];
            end else begin
                #(sense - t_wl);
                if (clk) begin
                    sae_ns = sense;
                    split_v = split;
                    access_ns = access_time;
                    #(access_time - sense);
                    dout = memory[slot_row[slot]];
                end
            end
        end
    end

    // Flag at the closing edge: SAE later than the falling edge less the gate's guard.
    always @(negedge clk)
        flag <= read_cycle && sae_time > $realtime - t_guard;

endmodule
