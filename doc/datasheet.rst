alsrep datasheet
================

alsrep is a 16-word by 16-bit single-port SRAM hard macro on sky130 (sky130A,
``sky130_fd_pr__nfet_01v8`` and ``pfet_01v8``) for the register file of a
small in-order processor core. It is specified for a read access of at most
4.5 ns at 100 MHz at every corner, with one supply of 1.62 to 1.98 V and a
temperature range of -40 to 85 C.

The macro contains two parts. ``alsrep_core`` is the analog core in SPICE: a
6T array of 16 column tiles, a replica column, precharge, write drivers, a
NAND3 row decoder with a series device on ``wl_en``, latch-type sense
amplifiers with output latches, a replica buffer and an error-window gate.
``alsrep_cal`` is the calibration controller in SystemVerilog, built with
``sky130_fd_sc_hd`` through the OpenROAD flow. The array core is drawn in
Magic. The periphery is not drawn and is simulated from its schematic.

Read timing
-----------

A read starts on the rising clock edge. The input latches close, precharge
turns off and the clocked predecoder raises the addressed wordline. In the
same cycle the replica select raises the replica wordlines of the first
c + 1 replica cells, where c is the 3-bit code. Those cells discharge the
replica bitline (``rbl``), which carries the load of a data bitline, and the
inverting replica buffer turns the falling ``rbl`` into sense enable (SAE) for
all 16 sense amplifiers. The output latches open on SAE while clk is high in
a read cycle, so dout changes only then. In the low phase the wordlines fall,
the latches reopen and the bitlines are precharged again. A write drives
BL or BLB low through the write drivers for the high phase. It also fires the
enabled replica cells, and the dummy driver writes them back to 0.

SAE therefore follows the read current of real cells at every corner, and the
code sets how many cells share that discharge. At 16 rows this tracking does
not set the bitline split. The replica buffer takes about 0.24 ns to drive
the SAE load at tt (macro bench of commit 7e5f163, schematic), while a 16-cell bitline discharges almost fully in that
time, so the split at SAE is 0.73 to 1.06 V on the extracted array at every
corner, and every code passed in the code sweep on the schematic. The 160 mV
split that the architecture aimed at
is not reached, and the read energy pays for the full bitline swing.

The error-window gate arms on every enabled read and raises ``flag`` at the
falling edge that closes a read whose SAE has not risen by that edge less the
gate's window. The window covers a guard of four long-channel gate delays on
SAE and the settling of the gate's fired latch and flag register after it.
From SAE to the last falling edge that is still flagged it is 0.605 ns at
ff_hot, 0.818 ns at tt and 1.286 ns at ss_cold (model bench of the CI run
of commit 9a740f7, bisection on the gate's schematic). A symmetric clock
therefore needs a high phase of at least SAE plus the window, for example
2.72 ns at ss_cold. The flag holds until the next falling edge.

Calibration
-----------

The code register resets to 7. After reset release ``alsrep_cal`` writes
0x5555 to row 0 and 0xAAAA to row 15 at code 7, which also writes every
switched replica cell to 0 through the dummy driver. It then reads row 0 and
row 15 at the present code. A trial passes when both words match and flag
stayed low in both reads. On the first passing trial the code is lowered by
one more step as guard (unless it is 0) and ``ready`` rises. When the trial
at code 0 fails, ``fail`` and ``ready`` rise with code 0. Requests at the
macro pins are ignored until ``ready``.

``ready`` rises 4 + 2n rising edges after reset release, where n is the
number of trials, so a search that passes at once takes 6 edges and the
longest search takes 20.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - The rising edge starts an access. The high phase holds the wordline and
       sensing, and the low phase precharges.
   * - rst_n
     - in
     - Active-low reset of the controller. The search runs after release.
   * - addr[3:0], we, din[15:0]
     - in
     - Access request for the next rising edge.
   * - wl_en
     - in
     - Active high, taken with the request. Low blocks every row and replica
       wordline and SAE of that access, so nothing is written or read, dout
       holds and no flag is raised.
   * - dout[15:0]
     - out
     - Read data, held outside the high phase of a read.
   * - flag
     - out
     - SAE missed the falling edge that closed the last read.
   * - ready
     - out
     - Calibration finished.
   * - fail
     - out
     - No code passed the search. The core runs at code 0.
   * - code[2:0]
     - out
     - Calibrated code, for observation. Code c enables c + 1 replica cells.
   * - vdd, vss
     - supply
     - One domain for the core and the controller.

``alsrep_core`` has the same data pins, with ``code[2:0]`` as an input and no
``rst_n``, ``ready`` or ``fail``. Its supply is split into nine ports by block
group (``vdd_array``, ``vdd_replica``, ``vdd_decoder``, ``vdd_clock``,
``vdd_input``, ``vdd_sense``, ``vdd_output``, ``vdd_write``,
``vdd_error``) so that the benches can measure each group. They must all be
connected to vdd.

Pin timing
----------

The controller passes the request pins to the core through a multiplexer
once ``ready`` is high, and registers ``wl_en`` on the falling edge. The
timing below is that of ``flow/alsrep_cal.sdc``, against which the routed
controller is timed, and of the transistor benches, which drive every pin
through ``sky130_fd_sc_hd__buf_2`` and load every output with a
``sky130_fd_sc_hd__inv_1`` input and 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Pin
     - Timing
   * - clk
     - 10 ns period (100 MHz). 5 ns (200 MHz) is a stretch figure, shown at tt
       only. The benches run a 5 ns low phase at 100 MHz. The low phase
       must be long enough for the wordlines to fall, the latches to open
       and precharge to finish. A 1.2 ns low phase is too short at ss_cold,
       and the next request is then lost.
   * - addr, we, din, wl_en
     - Launched by the processor on the rising edge and held until 0.3 ns
       after it (SDC input delay of 0.3 ns, minimum and maximum). wl_en is
       registered on the falling edge before the access that it controls,
       so it must be valid by that edge.
   * - request at the core pins
     - Set up 0.3 ns before the rising edge and held 0.3 ns after it, as
       budgeted in the SDC. The latches close on the rising edge and reopen
       in the low phase once every wordline is down. Every bench changes the
       request 0.3 ns after the edge at every corner, which shows the hold.
       The setup time has not been measured.
   * - wl_en at the core pin
     - Gates the wordlines together with its latched copy, so it may change
       only while clk is low. The controller launches it on the falling edge.
   * - dout
     - Changes in the high phase of a read, no earlier than 0.991 ns (ff_hot)
       and no later than the access time, 2.288 ns (ss_cold), after the
       rising edge, and holds until the next read. The SDC takes it 0.99 ns
       (minimum) to 2.29 ns (maximum) after the rising edge.
   * - flag
     - Set at the falling edge of a missed read and held to the next falling
       edge. It crosses half the supply 0.154 ns (ff_hot) to 0.489 ns
       (ss_cold, falling) after the falling edge at the core pin. These
       delays hold for a read whose SAE is clear of the window's edge (the
       falling edge less the gate's window). A read whose SAE lands at that
       edge leaves the flag register near metastability, and flag then
       settles later. The SDC takes it 0.15 to 0.49 ns after the falling
       edge.
   * - ready, fail, code
     - Change on the rising edge, and are timed as the request pins.

The dout figures are the ``access_ns`` and ``dout_earliest_ns`` of the macro
bench at the five corners, and the flag figures the largest
``flag_rise_delay_ns`` and ``flag_fall_delay_ns`` and the least
``flag_earliest_ns`` of the flag bench at the five corners, all from the CI
run of commit 9a740f7. The earliest dout change counts the search's reads as
well, since the controller samples dout only in its search. Both benches load
each output with an inv_1 input and 10 fF, as the timing above assumes.

.. figure:: read_tt.png

   First calibrated read of row 5 at tt in the macro bench of the CI run of
   commit 9a740f7 (extracted array, schematic periphery), drawn by ``make plot
   READ_RUN=build/signoff/alsrep/spec/macro/tt`` in the clone of that run.

Operating range
---------------

The rows of the specification are judged at the five corners below, or at
the one corner that a row names. The
kit's sf section gives a fast nfet and a slow pfet, and fs the reverse.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res and cap
   * - tt
     - tt
     - 1.80
     - 25
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
   * - sf_hot
     - sf
     - 1.62
     - 85
     - typical
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical

``make crossings`` ran the shortest bench of each block at seven more
corners that the ranges allow: ss at 85 C, ff at -40 C, ff at 1.62 V and
85 C, tt at 1.62 V and at 1.98 V, and ss and ff with the opposite res and
cap. Every row was met, and every macro run calibrated to code 6. The worst
access was 2.015 ns and the smallest split 1199.8 mV, both at ss_hot. The
read energy was 8.50 pJ at ff_cold and 8.72 pJ at tt_high (1.98 V), over the
7 pJ that is specified at tt alone. These runs are of commit 7275b2c on the
schematic, before the read energy changes and the drawn array, and they have
not been repeated on the present circuit (``doc/recorded_runs.rst``).

Results of the CI run
---------------------

Each figure of this table comes from ``.ci/run`` of commit 9a740f7 in a
clean clone, which ran ``signoff run`` on ``signoff/alsrep.toml`` and
``signoff/alsrep_array.toml`` side by side and ended with SIGNOFF OPEN for
both. The macro rows come from one run a corner that writes and reads the
checkerboard and then its inverse after one calibration, and give the worse
of the two halves. A blank cell is a corner at which the row is not
specified, and a row without a limit is a figure that no row of the
specification judges. The area, which has no corner, is placed in the tt
column.

.. list-table::
   :header-rows: 1
   :widths: 22 11 9 9 9 9 9 22

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Source
   * - function and function_tt, errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - access (ns)
     - at most 4.5
     - 1.423
     - 2.288
     - 1.064
     - 1.737
     - 1.743
     - extracted array
   * - SAE after clk (ns)
     - 
     - 0.933
     - 1.430
     - 0.709
     - 1.129
     - 1.137
     - extracted array
   * - earliest dout change after clk (ns)
     - 
     - 1.310
     - 2.023
     - 0.991
     - 1.591
     - 1.608
     - extracted array
   * - split (mV)
     - at least 100
     - 968.0
     - 955.9
     - 967.6
     - 1057.2
     - 729.7
     - extracted array
   * - split_extracted, row 8 of column 15 (mV)
     - at least 100
     - 991.9
     - 953.4
     - 974.6
     - 1040.6
     - 734.9
     - extracted array, whole-core column bench
   * - split_mismatch, least of 50 (mV)
     - at least 100
     - 
     - 611.8
     - 
     - 
     - 
     - extracted column tiles
   * - replica wordline against the row, dt_wl (ps)
     - 
     - 77.9
     - 107.5
     - 69.1
     - 99.6
     - 88.8
     - extracted array
   * - offset_sigma, 50 samples, both inputs symmetric about vdd - 0.1 V (mV)
     - at most 15
     - 9.83
     - 
     - 
     - 
     - 
     - schematic
   * - read_snm (mV)
     - at least 140
     - 392.5
     - 400.7
     - 351.5
     - 285.9
     - 424.8
     - schematic bitcell
   * - wl_en_blocks, cells flipped
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - wl_en_enabled_write, bits written
     - at least 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - extracted array
   * - wl_en_no_wordline, wordlines raised
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - flag_on_miss, unflagged misses
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - flag_misses_seen
     - at least 1
     - 5
     - 7
     - 4
     - 5
     - 5
     - extracted array
   * - flag_calibrated, false flags
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - flag delay from the falling edge, rise and fall, reads clear of the window's edge (ns)
     - 
     - 0.204, 0.294
     - 0.321, 0.489
     - 0.154, 0.205
     - 0.243, 0.355
     - 0.252, 0.366
     - extracted array
   * - read_energy (pJ)
     - at most 7
     - 5.709
     - 4.712
     - 7.214
     - 4.494
     - 4.686
     - extracted array
   * - speed_200, errors (stretch)
     - 0
     - 0
     - 
     - 
     - 
     - 
     - extracted array
   * - leakage, nA per bit (stretch)
     - at most 2
     - 
     - 
     - 30.72
     - 
     - 
     - extracted array
   * - calibrated code
     - 
     - 6
     - 6
     - 6
     - 6
     - 6
     - extracted array
   * - model_agreement, access error (%)
     - at most 15
     - 1.79
     - 2.27
     - 1.08
     - 1.50
     - 2.33
     - model against extracted array
   * - area of alsrep_array (um2, stretch)
     - at most 2,560
     - 3,224.3
     - 
     - 
     - 
     - 
     - layout

SAE after clk is the mean over the calibrated reads of a run, and dt_wl is
the largest difference, either sign, between the first replica wordline and
the addressed row. Only the tt figure of read_energy is judged. The 200 MHz
run at tt read with an access of 1.425 ns and no error. DRC and LVS of
``alsrep_array`` and of its two tiles passed. The planted faults
``wlen_short``, ``sa_pair_minimum``, ``guard_missing``, ``short_pitch`` and
``pulldown_narrow_lvs`` were caught, and ``pulldown_narrow`` against read_snm
was not and is a listed miss (below). The macro, flag, wlen and leak benches
simulate the C-only extraction of the array and the column tile bench that
of its tiles, with the periphery from its schematic, and ``signoff`` counts
their figures as schematic because the periphery is not drawn.

Results of other runs
---------------------

The logic rows come from the CI run of commit 9a740f7. The other figures come
from runs outside CI, each named in the table. Most of them are recorded with
their commands and full results in ``doc/recorded_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 30 22 18 30

   * - Figure
     - Value
     - Source
     - Run
   * - logic_reset, unknown output bits
     - 0
     - RTL in Icarus
     - reset bench, CI
   * - logic_bench, failures
     - 0 over six cases
     - RTL around the real-number model in Icarus
     - logic bench, CI
   * - logic_setup_slack
     - 1.273 ns (slow corner)
     - routed controller
     - flow bench, CI
   * - logic_hold_slack
     - 0.267 ns (fast corner)
     - routed controller
     - flow bench, CI
   * - logic_route, violations
     - 0
     - routed controller
     - flow bench, CI
   * - offset sigma at ss_cold, 50 samples, both inputs symmetric about vdd - 0.1 V
     - 8.53 mV
     - schematic
     - ``signoff sim signoff/alsrep.toml offset --corner ss_cold``, commit
       1a9ac9a
   * - read SNM at sf_hot
     - 285.87 mV
     - schematic bitcell
     - ``make butterfly_plot``, commit ac6c7b0
   * - bitline 0 and replica bitline load
     - 17.88 and 18.31 fF
     - extracted array, schematic periphery
     - ``make bitline_load`` at tt, commit bb2bb47
   * - dummy driver writing the eight replica cells
     - every cell flipped within 285 ps of the write enable
     - extracted array, schematic periphery
     - ``make replica_flip`` at the five corners, commit bb2bb47

The flow times the controller with its own slow
(``sky130_fd_sc_hd__ss_n40C_1v60``) and fast
(``sky130_fd_sc_hd__ff_n40C_1v95``) Liberty and a
5% derate, with the OpenRCX extraction of the routed wires.

Calibration at each corner
--------------------------

Every macro run of the CI run of commit 9a740f7 ended with code 6 and
without ``fail``, and ``ready`` rose 6 rising edges after reset release
(60 ns at 100 MHz, 30 ns at 200 MHz). The macro
bench counts a raised ``fail``, or a ``ready`` later than 20 edges, as an
error of the function rows. The first trial, at code 7, passed at
every corner, and the guard step left code 6. These times were read from the
``macro.raw`` of each run folder with ``alsrep.waves.ready_time``. Every
column tile sample at ss_cold in the CI run also calibrated to code 6.

The reset test (``make reset``, commit 60ba578) covers the other outcomes
with a stand-in core that passes only at codes up to 7, 4, 0 or none. ready
rose 6, 12, 20 and 20 edges after release, the last with ``fail`` and code 0.

.. figure:: code_sweep.png

   Access and smallest split at SAE with the code tied, at ss_cold and
   ff_hot. The figures are the recorded table of ``make code_sweep``
   (``doc/recorded_runs.rst``), a run of the working tree of commit 7e5f163
   on the schematic, because no run folder of the sweep is kept. Drawn by
   ``make code_sweep_plot``.

Over the whole code range the access moves by 0.30 ns at ss_cold and
0.14 ns at ff_hot, and the split stays between 1.44 and 1.93 V. Every code
passes the search, so the calibration only chooses among passing codes. It
would catch a slow die only if the replica cells alone set SAE, as in a
larger bank. The sweep has not been repeated on the extracted array.

Read margin
-----------

.. figure:: split_ss_cold.png

   Bitline split at SAE of row 8 of column 15 over 50 mismatch samples at
   ss_cold, the least of its two polarities in each sample, from the column
   tile bench on the extracted tiles in the CI run of commit 9a740f7. Drawn by
   ``make split_plot`` with ``SPLIT_VALUES`` set to the ``spec/values.csv``
   of that run.

The least split over mismatch is 611.8 mV at sample 45, reading row 8 while
it holds 0, with SAE 1.406 ns after the clock. The same sample reads 919.0 mV
while row 8 holds 1. The column tile bench read row 15 on schematic tiles
before (741.3 mV at sample 45 on the circuits of commit bb2bb47). Row 8 sits
on the predecode line whose wordlines rise last, and a tile extracted alone
puts its edge fringe on vss, so the named couplings of the assembled array
come on top of it and err low by about 8 mV (recorded runs). The margin to
the 100 mV limit stays above 500 mV. A read presents one input of the sense
amplifier at vdd, where its offset is larger than in the offset rows.

.. figure:: butterfly_sf_hot.png

   Read butterfly of the bitcell at sf_hot, word line and both bitlines at
   vdd, with the largest square of each lobe (schematic bitcell). Drawn by
   ``make butterfly_plot``, which runs
   ``signoff sim signoff/alsrep.toml snm --corner sf_hot`` on commit
   ac6c7b0.

Area, leakage and energy
------------------------

The drawn array, with its replica, load and dummy columns and precharge,
measures 3,224.3 um2 (12.6 um2 a bit), over the stretch limit of 2,560 um2.
The 6T cell is 5.21 by 1.41 um under the kit's ordinary logic rules. The
periphery is not drawn, so the area of the whole macro is not known. The
routed controller holds 2,311 um2 of cells at 49% utilisation (flow bench,
commit c45c2c9).

Standby leakage at ff_hot is 30.72 nA per bit, and the array alone on its
own supply draws 0.095 nA per bit. The stretch limit of 2 nA per bit is not
met. By block group, from the CI run of commit 9a740f7:

.. list-table::
   :header-rows: 1

   * - Group
     - nA per bit
   * - decoder (16 row drivers)
     - 11.65
   * - input (25 latches)
     - 6.08
   * - write (16 write drivers)
     - 4.39
   * - clock
     - 4.33
   * - replica
     - 3.11
   * - sense
     - 0.92
   * - error
     - 0.46
   * - output
     - 0.28
   * - array
     - -0.49
   * - total
     - 30.72

The array group returns current to its supply in standby, and the cause is
not known. Leakage has been simulated at ff_hot only, and at the crossings
on the older schematic (17.5 nA per bit at ff, 1.62 V and 85 C).

Read energy is the energy drawn from the core supply over a read cycle, from
one rising edge to the next, averaged over the calibrated reads of the macro
bench, the larger of the checkerboard's and its inverse's. It is 5.709 pJ at
tt and 100 MHz (CI table) against a limit of 7 pJ.
The controller and the bench's input drivers are not included, and the
controller's power has not been reported. The energy by block group, on the
schematic with the core alone at code 6 (``make energy_breakdown`` at tt,
commit 1a9ac9a), is:

.. list-table::
   :header-rows: 1

   * - Group
     - Energy (pJ)
   * - sense amplifiers
     - 1.136
   * - array
     - 1.133
   * - output latches
     - 1.064
   * - clock generator
     - 1.057
   * - replica
     - 0.780
   * - decoder
     - 0.312
   * - error gate
     - 0.213
   * - input latches
     - 0.139
   * - write drivers
     - 0.001
   * - total
     - 5.833

Real-number model
-----------------

``model/alsrep_model.sv`` models the core for the controller and for records
too long for the transistors (``doc/model.rst``). Its parameters come from
block simulations at each corner in the model bench, which then reads row 15
on the model and on the whole core with the extracted array at the model's
code. From the CI run of commit 9a740f7:

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - model access (ns)
     - core access (ns)
     - error (%)
     - i_cell (uA)
     - c_bl (fF)
     - c_rbl (fF)
   * - tt
     - 6
     - 1.3852
     - 1.4104
     - 1.79
     - 144.8
     - 17.84
     - 18.26
   * - ss_cold
     - 6
     - 2.2128
     - 2.2643
     - 2.27
     - 97.0
     - 18.71
     - 19.03
   * - ff_hot
     - 6
     - 1.0448
     - 1.0562
     - 1.08
     - 200.5
     - 16.88
     - 17.39
   * - sf_hot
     - 6
     - 1.6967
     - 1.7226
     - 1.50
     - 123.7
     - 16.96
     - 17.34
   * - fs_cold
     - 6
     - 1.6900
     - 1.7303
     - 2.33
     - 101.2
     - 19.05
     - 19.46

Layout
------

The array core is drawn by ``layout/alsrep_array.tcl``, a Magic script that
``make layout`` runs into ``build/layout/alsrep_array.gds``. The 6T cell is
5.21 by 1.41 um under the kit's ordinary logic rules, mirrored in row pairs
that share their supply and bitline contacts, with the wordline on metal 1 and
the bitlines and supplies on metal 2. Each column tile holds its precharge,
substrate and well taps at both ends, and an edge cell above and below the
sixteen rows. A dummy column stands on each side with its bitlines at vdd. The
replica column uses the same cell, with eight cells on rwl0 to rwl7 and the
rest tied. The load column beside it holds the two access-sized devices that
load each replica wordline, whose driver is scaled down with them. Every edge
and tied cell has its word line and q strapped to vss, so it holds 0 from
power up.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area, with replica, load and dummy columns and precharge
     - 3,224 um2 (stretch limit 2,560)
     - ``signoff run signoff/alsrep_array.toml --only drc,lvs`` on the merge of the read energy work
   * - bitline wire, column 15
     - 6.7 fF
     - extraction of commit f0f6a74
   * - replica bitline wire
     - 6.2 fF
     - same
   * - row wordline wire
     - 27 fF
     - same
   * - replica wordline wire
     - 7.7 fF with the 6.3 um loads, 3.6 fF with the 0.42 um loads of the present load column
     - same, and ``signoff extract signoff/alsrep_array.toml alsrep_array`` of commit 5188078
   * - bitline 15 and replica bitline in the array, wire and devices, small signal
     - 14.25 and 13.70 fF (rbl 3.9% lower)
     - ``make bitline_cap`` at tt, extraction of commit f0f6a74
   * - bitline 0 and replica bitline with what the core hangs on them (sense amplifier input, write or dummy driver, replica buffer)
     - 17.88 and 18.31 fF (rbl 2.4% higher)
     - ``make bitline_load`` at tt, extracted array and schematic periphery of commit bb2bb47

.. figure:: array_layout.png

   ``alsrep_array`` as drawn by ``layout/alsrep_array.tcl`` at commit
   ac6c7b0, drawn by ``make layout_plot``.

Not met and not checked
-----------------------

The macro contains no feedback amplifier and no self-biased block, so
stability and start-up do not apply.

The following are not met or not checked:

* split_extracted is met on the extracted array at every corner, but the
  periphery of its bench is not drawn, so ``signoff`` counts it as a
  schematic figure. The periphery at the array's pitch is to be drawn next.
* The whole sign-off took about 501 CPU minutes and 108.6 minutes on 8 cores
  in the CI run of commit 9a740f7, against 250 CPU minutes and 40 minutes. The
  five macro runs took 181.3 CPU minutes and the 200 MHz run 27.9 (README). A
  CI machine with 2 cores would need over 120 minutes.
* Passives against transistors does not apply. The macro has no kit
  resistor or capacitor, and the kit's res and cap corners move only those
  models, so the crossings of ss and ff with the opposite res and cap gave the
  figures of ss_cold and ff_hot. The extracted wires are one fixed
  capacitance at every corner.
* The planted fault ``pulldown_narrow`` (both bitcell pull-downs at the
  access width) is a listed miss of read_snm. The read SNM stays at 173.9 mV
  at sf_hot, over the 140 mV limit. The cell is not weakened to make it
  caught. The same patch is caught by lvs of ``alsrep_array``
  (``pulldown_narrow_lvs``), because the drawn cell keeps its 0.84 um
  pull-downs.
* The model's split at SAE is 213 to 303 mV above the transistors', and its
  SAE 13 to 51 ps early, over the five corners of the model bench in the CI
  run of commit 9a740f7 (``doc/model.rst``). Only its access time is
  compared with the transistors. It must not be run at a clock shorter than
  its access time under Icarus.
* The stretch rows of area (3,224 um2 against 2,560) and standby leakage
  (30.72 nA per bit against 2) are not met.
* The periphery is not drawn, so it has had no DRC, LVS or extraction, and
  its wire loads are estimates. Antenna and density rules were not run on
  the array, and its extraction has no wire resistance.
* The dout and flag delays are those of the macro and flag benches with an
  inv_1 and 10 fF on each output. No bench measures the flag's delay after a
  read whose SAE lands at the window's edge. The macro has no Liberty or LEF
  view.
* No bench measures the sense amplifier's offset with one input at vdd, as a
  read presents it.
* The code sweep, the crossings and the energy breakdown were run on older
  schematics and have not been repeated on the extracted array.
* The replica wordline differs from the addressed row by 69.1 to 107.5 ps on
  the extracted array, against the 10 ps intent of the architecture, because
  its wire is short and its driver and loads were scaled down for read
  energy.
* The bitlines rise up to 139.5 mV above the supply at ff_hot as SAE falls,
  the sense amplifier outputs up to 240 mV, and rbl falls to -141 mV when the
  replica wordlines fall (read bench at every corner, design notes). The
  junctions that these forward-bias conduct well under a nanoampere, and the
  circuit was not changed.
* The whole-array column bench agrees with the macro bench within 5 ps on
  SAE at tt, but its split differs by -11.1 and +3.5 mV against the 3 mV of
  the plan, within the solver's own spread at a slew of about 4 mV/ps. The
  column tile bench agrees within 2.4 mV.
