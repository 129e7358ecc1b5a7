Benches
=======

Every bench is run by ``signoff``, from ``signoff/alsrep.toml`` or
``signoff/alsrep_array.toml``. The decks are plain ngspice decks in
``benches/``, and the measurement code that reads their raw files is in
``alsrep/``. The reset, logic, model and flow benches are commands.

Transistor benches
------------------

Every transistor bench that holds the whole core simulates the C-only
extraction of ``alsrep_array`` in place of its schematic, and the column tile
bench the extractions of the ``alsrep_column`` and ``alsrep_replica_column``
tiles, which ``layout/alsrep_array.tcl`` writes beside the array. The
periphery is simulated from its schematic, with the wire estimates between
blocks held in ``alsrep_core``. The bench drivers and loads
(``sky130_fd_sc_hd__buf_2``, ``buf_4`` and ``inv_1``) are simulated from the
kit's layout. Every input passes through a buf_2 and changes 0.3 ns after the
rising edge, and every dout and flag drives an inv_1 input and 10 fF.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan
     - Rows
   * - macro
     - Array preset to the inverse of the checkerboard, reset, search, the
       checkerboard written to all 16 rows and read from row 1 up and then
       row 0, the inverse written and read from row 0 up. The run stops once
       the plan is done, so a search may take up to the 20 edges that
       ``errors`` allows and no idle cycle follows the last read.
     - function_tt, function, access, split, read_energy, speed_200 (at a
       5 ns period)
   * - flag
     - Search, two reads that time SAE, cut reads whose falling edge is
       placed against that SAE (less the gate's guard, -20, 0, +20 and +50 ps,
       and one too short for any wordline), a write, a blocked write and a
       read after cuts, two reads with 1.2 ns phases and a second
       no-wordline cut after a 1.2 ns low phase. It also prints the flag's
       delay from the falling edge.
     - flag_on_miss, flag_misses_seen, flag_calibrated
   * - wlen
     - The core at code 7: a blocked write on every row with the data that
       would flip it, wl_en rising 0, 50 and 100 ps after the falling edge of
       three of them, a write cut by wl_en falling 0.15 ns after the rising
       edge, and a last enabled write. The plan is typed by
       ``benches/make_wlen.py``.
     - wl_en_blocks, wl_en_enabled_write, wl_en_no_wordline
   * - column
     - Column 15 and the replica column as extracted tiles, with the
       periphery of one column, the other fifteen columns as wordline, SAE
       and supply loads and the couplings of the assembled array as named
       capacitors. The search rule on this column, then row 8 read in both
       polarities, each after a cycle that left its high bitline low.
     - split_mismatch (50 samples at ss_cold)
   * - column (array configuration)
     - The whole core with the extracted array, the same search and the
       same two reads of row 8.
     - split_extracted
   * - offset
     - One sense amplifier with its loads, the input difference found by
       bisection over +-400 mV.
     - offset_sigma (50 samples at tt)
   * - snm
     - One bitcell, butterfly with the wordline and bitlines at vdd.
     - read_snm
   * - leak
     - The idle core, clock low, current by block group.
     - leakage

The planted faults are ``wlen_short`` (the wl_en series device of row 10
shorted, caught by wl_en_no_wordline), ``pulldown_narrow`` (both bitcell
pull-downs at the access width, a listed miss of read_snm, and caught by lvs
of alsrep_array as ``pulldown_narrow_lvs``), ``sa_pair_minimum`` (the sense
amplifier's input pair at 0.42/0.15 um, caught by offset_sigma),
``short_pitch`` (the cell pitch one 5 nm grid step short, caught by drc) and
``guard_missing`` (the search without its guard step, caught by the logic
bench).

Reset and logic benches
-----------------------

The reset bench compiles ``benches/reset_tb.sv`` with ``rtl/alsrep_cal.sv`` in
Icarus and runs four searches, in which a behavioural stand-in of the core
returns the written word at codes up to 7, 4, 0 or none and its inverse above.
Every input and register starts unknown, and the user requests stay unknown
until ready. The figure counts the output bits of alsrep_cal that are x or z
after rst_n falls with the clock stopped, before every clock edge of reset and
of the 68 cycles after release, and at the end of the run, summed over the
four searches. Every search leaves reset with code 7, and ready rises 6, 12,
20 and 20 clock edges after release (the last with fail). The planted test bug
``tests/faults/code_reset.patch`` drops the code register from the reset
branch, and its pytest counts the three code bits in every search.

The logic bench compiles ``benches/logic_tb.sv`` with ``rtl/alsrep_cal.sv``
and the real-number model in Icarus, and runs six cases at a 10 ns clock on
three dies given as parameter files. The first trial passes on the typical
die, so the guard step leaves code 6. The one-cell die passes only at code 0,
where the search ends without fail, and on the slow-wordline die no code
passes, so fail rises with ready. On the typical die the testbench also raises
the flag of one read whose data are right, flips one data bit of a read whose
flag is low, and resets the controller in the middle of its search. In every
case it checks each search access at the core pins, works out from the data
and flag that the core returned which trial must end the search, and counts a
failure for every mismatch in the final code, fail, the edge at which ready
rises and the outputs after it. The planted fault
``faults/guard_missing.patch`` leaves out the guard step, which the bench
catches (8 failures on a patched copy of commit 2560b70, and caught again in
the CI run). The cases are in ``doc/recorded_runs.rst``.

Calibration logic flow
----------------------

``flow/run.sh`` takes ``rtl/alsrep_cal.sv`` through the stock OpenROAD flow
scripts in ``$FLOW_HOME`` on platform sky130hd, from synthesis (Yosys with
read_slang) to detailed routing, on one core. ``flow/config.mk`` gives the
flow two corners in one session, slow (``sky130_fd_sc_hd__ss_n40C_1v60``) and
fast (``sky130_fd_sc_hd__ff_n40C_1v95``), with a setup and hold margin of 0.1
ns for its repairs. ``flow/report.tcl`` then extracts the routed wires with
the platform's OpenRCX rules, times both corners against
``flow/alsrep_cal.sdc``, and prints the worst setup and hold slack over both
corners (recovery and removal included) and the number of violations in the
detailed router's report. A missing report or a design with no timed path
stops the script with an error. The ``flow`` bench of ``signoff/alsrep.toml``
runs the script in its own folder, and ``make flow`` runs it into
``build/flow``.

The SDC sets a 10 ns clock and a 5% derate, early and late, on every cell and
net. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 10 fF, as
in the macro benches. The macro core takes clk from the macro pin and not
through the controller's clock tree, so every port delay counts from the clock
at the port.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Source
   * - rst_n, addr, we, din, wl_en
     - arrive 0.3 ns after the rising edge
     - the benches change every request 0.3 ns after the edge, right after the macro's hold time
   * - core_addr, core_we, core_din, core_wl_en, code
     - set up 0.3 ns before the rising edge and held 0.3 ns after it
     - the input latches' setup and hold of under 0.3 ns (alsrep_input_latch in the architecture)
   * - core_wl_en
     - held until the falling edge
     - wl_en at the core gates the wordlines unlatched, so it may change only while clk is low
   * - ready, fail
     - as the core's request pins
     - the processor samples them as the core samples a request, since the macro has no pin timing of its own for them
   * - core_dout
     - arrives 1.01 to 2.35 ns after the rising edge
     - the earliest dout change (1.0103 ns at ff_hot) and the access (2.3408
       ns at ss_cold) of the macro bench at the five corners, commit 1d02b8a
   * - core_flag
     - arrives 0.15 to 0.48 ns after the falling edge
     - the flag's delays of the flag bench at the five corners (0.1511 ns at
       ff_hot to 0.4798 ns falling at ss_cold), commits 4a44231 and 9278415
